#!/usr/bin/env python3
"""LU.b tie distance and wide-metal spacing (M1.e/f, Mn.e/f, TM2.bR) of a GDS's top cell."""
# Usage: python3 tools/layout_rules.py GDS [--cell TOP]
# Prints `name = number` figures; exits 1 with an `error:` line on bad input, on any
# exception, or when N+ Activ exists with no substrate tie at all (its distance is unbounded).
# LU.b distances are exact to about 1 database unit (circles drawn as fine polygons, exact on
# the axes; bisection to 1 dbu). A rule's smallest space is printed only where a wide-line
# pair lies within WINDOW times its space; a `note:` line says so otherwise.
import argparse
import math
import re
import sys

import klayout.db as db

# Layers (layer, datatype), from the kit's rule_decks/layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU_b in the kit's rule_decks/sg13g2_tech_default.json, um
LU_B = 20.0

# (rule, figure prefix, layer, min space, line wider than, parallel run more than), um,
# from sg13g2_tech_default.json: M1_e*, M1_f*, Mn_e*, Mn_f*, TM2_bR*
WIDE_RULES = [
    ("M1.e", "m1_e", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "m1_f", (8, 0), 0.6, 10.0, 10.0),
]
for _n, _layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES += [
        (f"M{_n}.e", f"m{_n}_e", _layer, 0.24, 0.39, 1.0),
        (f"M{_n}.f", f"m{_n}_f", _layer, 0.6, 10.0, 10.0),
    ]
WIDE_RULES.append(("TM2.bR", "tm2_br", (134, 0), 5.0, 5.0, 50.0))
TOPMETAL2 = (134, 0)
WINDOW = 2.0  # the smallest space is searched up to WINDOW x the rule's space


class InputError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:  # klayout raises RuntimeError on unreadable or garbled files
        raise InputError(f"cannot read {path}: {e}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops[:10]) or "none"
            raise InputError(f"{path} has {len(tops)} top cells ({names}): pick one with --cell")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, ld):
    idx = layout.find_layer(*ld)
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


# ---- LU.b --------------------------------------------------------------------
def disk(r):
    """The circle of radius r (dbu) as a polygon within about 1 dbu of it, exact on the axes."""
    n = 8
    while n < 1024 and r * (1 - math.cos(math.pi / n)) > 0.5:
        n *= 2
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / n)),
                                round(r * math.sin(2 * math.pi * k / n))) for k in range(n)])


def uncovered(nplus, ties, d):
    """The parts of nplus farther than d (dbu) from every tie."""
    if d <= 0:
        return nplus - ties
    near = ties & db.Region(nplus.bbox().enlarged(d + 2, d + 2))  # only ties within reach
    return nplus - near.minkowski_sum(disk(d))


def worst_distance(nplus, ties, start):
    """The smallest d (dbu) with every part of nplus within d of a tie. A part not covered at d
    is the only part left to cover beyond d, so each miss narrows the search to it."""
    box = nplus.bbox() + ties.bbox()
    reach = math.ceil(math.hypot(box.width(), box.height())) + 2
    target, lo, hi = nplus, 0, min(start, reach)
    while True:  # double up to a covering distance
        rest = uncovered(target, ties, hi)
        if rest.is_empty():
            break
        if hi >= reach:
            raise RuntimeError("LU.b: no distance covers the N+ area")
        target, lo, hi = rest, hi, min(2 * hi, reach)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        rest = uncovered(target, ties, mid)
        if rest.is_empty():
            hi = mid
        else:
            target, lo = rest, mid
    return hi


def lu_b(layout, cell):
    """(N+ regions with parts beyond LU.b, largest distance in um); distance None if no tie."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    # the kit's pwell: not NWell, not PWell:block (nBuLay does not remove it)
    no_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - no_pwell).merged()
    ptap = ((activ & psd) - no_pwell).merged()
    ties = ptap.overlapping(shapes(layout, cell, CONT))  # a tie carries a contact
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), None
    # every part of an N+ area counts ("any portion"), not only its nearest edge
    far = uncovered(nplus, ties, round(LU_B / layout.dbu))
    violations = nplus.overlapping(far).count()
    return violations, worst_distance(nplus, ties, round(1.0 / layout.dbu)) * layout.dbu


# ---- wide-metal spacing ------------------------------------------------------
def run_along(p, b):
    """Length (dbu) of edge p's projection onto edge b, within b."""
    length = b.length()
    if length == 0:
        return 0.0
    d = b.d()
    t1 = (p.p1 - b.p1).sprod(d) / length
    t2 = (p.p2 - b.p1).sprod(d) / length
    return max(0.0, min(length, max(t1, t2)) - max(0.0, min(t1, t2)))


def wide_pair_spaces(metal, wide, d, min_run):
    """Spaces (dbu) below d between metal edges facing each other over a run of at least
    min_run, where one of the two runs along the wide part's outline for that length."""
    # one layer's space check: a wide line's own edge never shields the space beside it
    pairs = metal.space_check(d, False, db.Region.Projection, None, min_run, None)
    if pairs.is_empty():
        return []
    outline = wide.edges()
    spaces = []
    for ep in pairs.interacting(wide).each():
        for a, b in ((ep.first, ep.second), (ep.second, ep.first)):
            if any(run_along(p, b) >= min_run for p in (db.Edges(a) & outline).each()):
                spaces.append(ep.distance())
                break
    return spaces


def wide_space(layout, cell, rule):
    """(violations, smallest space in um or None) of one wide-metal rule."""
    _, _, ld, space, width, run = rule
    dbu = layout.dbu
    metal = shapes(layout, cell, ld)
    if metal.is_empty():
        return 0, None
    base = metal - shapes(layout, cell, IND) if ld == TOPMETAL2 else metal
    half = round(width / 2 / dbu)
    wide = base.sized(-half).sized(half) & base  # lines wider than width
    if wide.is_empty():
        return 0, None
    min_run = round(run / dbu) + 1  # a run of more than `run`
    violations = len(wide_pair_spaces(metal, wide, round(space / dbu), min_run))
    near = wide_pair_spaces(metal, wide, round(WINDOW * space / dbu), min_run)
    return violations, (min(near) * dbu if near else None)


def check_netlist(path, name):
    """The netlist at path defines .subckt name (so the figures belong to the circuit simulated)."""
    try:
        with open(path) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"cannot read netlist {path}: {e}")
    if not re.search(r"^\s*\.subckt\s+" + re.escape(name) + r"\b", text, re.I | re.M):
        raise InputError(f"netlist {path} does not define {name}")


def fmt(x):
    return f"{x:.3f}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds")
    ap.add_argument("--cell", help="top cell (default: the GDS's only top cell)")
    ap.add_argument("--netlist", help="the cell's extracted netlist: it must define the top cell")
    args = ap.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        if args.netlist:
            check_netlist(args.netlist, cell.name)
        lines, error = [], None
        lu_viol, lu_worst = lu_b(layout, cell)
        lines.append(f"lu_b_violations = {lu_viol}")
        if lu_worst is None:
            error = f"LU.b: {lu_viol} N+ Activ regions outside NWell and no substrate tie at all"
        else:
            lines.append(f"lu_b_worst_um = {fmt(lu_worst)}")
        total = 0
        for rule in WIDE_RULES:
            viol, smallest = wide_space(layout, cell, rule)
            total += viol
            lines.append(f"{rule[1]}_violations = {viol}")
            if smallest is not None:
                lines.append(f"{rule[1]}_space_min_um = {fmt(smallest)}")
            else:
                lines.append(f"note: {rule[0]}: no wide-line pair within {WINDOW * rule[3]:g} um")
        lines.append(f"wide_space_violations = {total}")
    except InputError as e:
        print(f"error: {e}")
        return 1
    except Exception as e:
        print(f"error: {type(e).__name__}: {e}")
        return 1
    print("\n".join(lines))
    if error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
