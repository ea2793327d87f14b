"""Command bench gradient: the reading's shift under a linear lateral gradient across the npn array.

Usage (signoff runs it per corner): python3 -m model.gradient POSITIONS

POSITIONS is the drawn cell's list of npn13G2 units (build/layout/erita_ptat.npn.csv), written
by layout/erita_ptat.py at build time: each unit's terminal nets and the centre of its emitter
window in the cell's coordinates (um). Each is matched to the npn13G2 instances of the cell in
$SIGNOFF_NETLIST by its three terminal nets: units on the same nets are parallel, so any order
among them gives the same circuit. A netlist unit with no drawn position, or a drawn unit with no
netlist instance, is an error.

Each unit gets a temperature offset from its position through the npn13G2 subcircuit's own
parameter dtemp (the kit passes it to the VBIC device's dtemp):
  dtemp = gx*(x - x_c) + gy*(y - y_c) + gu,   gx, gy in K/mm
x_c, y_c being the centroid of the units that carry current (dummies, with every terminal on one
net, carry none), so a uniform rise reads nothing. Only the npn move: R, the quad and the cascodes
stay at the corner's temperature. The cell is biased as temp_error biases it (VP at the corner's
supply, VN at VCM), one operating point per case in one ngspice run (alterparam, reset).

The shift of I_T per K/mm is the odd part of runs at +G and -G (the second-order part cancels),
read in degrees through the cell's own sensitivity dI_T/dT at the corner's temperature (every
device 0.5 K warmer and cooler): a uniform change of the die's temperature is what the trim
converts. Prints
  gradient_x_c_per_k_mm, gradient_y_c_per_k_mm   the reading's shift along x and y (C per K/mm)
  gradient_c_per_k_mm                            the larger magnitude of the two
  sens_pct_per_k          dI_T/dT / I_T, every device (%/K)
  npn_uniform_pct_per_k   the same with only the npn warmer (gu), for comparison
  it_ua, npn_units, span_x_um, span_y_um
"""
import csv
import io
import math
import re
import sys
from pathlib import Path

from . import corner_sims, design, spice

G_PROBE = 10.0          # K/mm: +-0.3 K over a 60 um array, small against the corner's temperature
DT_SENS = 0.5           # K: the cell's own sensitivity from T +- DT_SENS
COLUMNS = ["unit", "collector", "base", "emitter", "x_um", "y_um"]
_NPN = re.compile(r"^\s*(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b", re.I)


def read_positions(text):
    """The drawn units: [(unit, (c, b, e), x_um, y_um)], net names in lower case.

    '#' lines are comments; the header must be COLUMNS; a short, extra or unreadable field,
    a repeated unit name, a non-finite coordinate or no unit at all is an error."""
    lines = [l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("#")]
    if not lines:
        raise ValueError("the position list is empty")
    rows = list(csv.reader(io.StringIO("\n".join(lines))))
    if [c.strip() for c in rows[0]] != COLUMNS:
        raise ValueError(f"the position list's header is not {','.join(COLUMNS)}: {','.join(rows[0])}")
    units, seen = [], set()
    for row in rows[1:]:
        if len(row) != len(COLUMNS) or any(not f.strip() for f in row):
            raise ValueError(f"garbled position line: {','.join(row)}")
        name = row[0].strip()
        if name in seen:
            raise ValueError(f"unit {name} is listed twice")
        seen.add(name)
        try:
            x, y = float(row[4]), float(row[5])
        except ValueError:
            raise ValueError(f"unit {name}: position is not a number: {row[4]}, {row[5]}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ValueError(f"unit {name}: position is not finite")
        units.append((name, tuple(f.strip().lower() for f in row[1:4]), x, y))
    if not units:
        raise ValueError("the position list has no unit")
    return units


def subckt_lines(netlist, cell="erita_ptat"):
    """The lines of .subckt CELL ... .ends (continuations joined), with their line numbers."""
    out, inside = [], False
    for k, line in enumerate(netlist.splitlines()):
        low = line.strip().lower()
        if low.startswith(".subckt") and len(low.split()) > 1 and low.split()[1] == cell:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            return out
        if inside:
            if line.startswith("+"):
                if not out:
                    raise ValueError("a continuation line opens the subcircuit")
                out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
            else:
                out.append((k, line))
    raise ValueError(f"the netlist has no complete .subckt {cell}")


def npn_instances(netlist, cell="erita_ptat"):
    """[(line number, name, (c, b, e))] of the npn13G2 instances in CELL, net names in lower case."""
    found = []
    for k, line in subckt_lines(netlist, cell):
        m = _NPN.match(line)
        if m:
            if re.search(r"\bdtemp\s*=", line, re.I):
                raise ValueError(f"{m.group(1)} already sets dtemp")
            found.append((k, m.group(1), tuple(n.lower() for n in m.group(2, 3, 4))))
    if not found:
        raise ValueError(f"no npn13G2 instance in {cell}")
    return found


def match(instances, units):
    """{line number: (name, x_um, y_um)}: each instance with a drawn unit on the same three nets."""
    groups = {}
    for name, nets, x, y in units:
        groups.setdefault(nets, []).append((name, x, y))
    inst_groups = {}
    for k, name, nets in instances:
        inst_groups.setdefault(nets, []).append((k, name))
    problems = []
    for nets in sorted(set(groups) | set(inst_groups)):
        n_drawn, n_net = len(groups.get(nets, [])), len(inst_groups.get(nets, []))
        if n_drawn != n_net:
            problems.append(f"C/B/E {'/'.join(nets)}: {n_net} npn13G2 in the netlist, {n_drawn} drawn")
    if problems:
        raise ValueError("npn units and drawn positions do not match: " + "; ".join(problems))
    out = {}
    for nets, insts in inst_groups.items():
        for (k, _), pos in zip(sorted(insts), sorted(groups[nets])):
            out[k] = pos
    return out


def centroid(units):
    """(x_c, y_c) of the units that carry current: a dummy has every terminal on one net."""
    live = [(x, y) for _, nets, x, y in units if len(set(nets)) > 1]
    if not live:
        raise ValueError("no unit carries current")
    return sum(x for x, _ in live) / len(live), sum(y for _, y in live) / len(live)


def with_dtemp(netlist, units, cell="erita_ptat"):
    """The netlist with each npn13G2 of CELL given dtemp from its drawn position (gx, gy, gu
    global parameters), and the centroid used."""
    placed = match(npn_instances(netlist, cell), units)
    xc, yc = centroid(units)
    lines = netlist.splitlines()
    for k, (_, x, y) in placed.items():
        # a continued instance line keeps its parameters on the last of its lines
        last = k
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        lines[last] = (lines[last].rstrip()
                       + f" dtemp={{gx*{(x - xc) * 1e-3:.6g}+gy*{(y - yc) * 1e-3:.6g}+gu}}")
    return "\n".join(lines) + "\n", (xc, yc)


CASES = [("base", 0, 0, 0), ("xp", 1, 0, 0), ("xm", -1, 0, 0), ("yp", 0, 1, 0), ("ym", 0, -1, 0),
         ("up", 0, 0, 1), ("um", 0, 0, -1)]


def body(temp_c, g=G_PROBE, dt=DT_SENS):
    """Deck body: the cell as temp_error biases it, I_T printed for each case of CASES (gx, gy in
    units of g K/mm, gu in units of dt K) and at temp_c +- dt with no offsets."""
    rw, rl, rb = corner_sims.cell_r_size()
    lines = [
        ".param gx=0 gy=0 gu=0",
        "XCELL vp vn 0 erita_ptat",
        "IRR 0 rr dc 0.5u",
        f"XRR rr 0 0 rppd w={rw:g}u l={rl:g}u b={rb}",
        corner_sims.NODESET,
        "VP vp 0 {vdd}",
        f"VN vn 0 {design.VCM:g}",
        ".control",
        # the shifts are 1e-5 of I_T: print 12 digits
        "set numdgt=12",
    ]
    for name, sx, sy, su in CASES:
        lines += [f"alterparam gx={sx * g:g}", f"alterparam gy={sy * g:g}", f"alterparam gu={su * dt:g}",
                  "reset", "op", f"let it_{name} = i(VN)", f"print it_{name}"]
        if name == "base":
            lines += ["let rr_base = v(rr)/0.5e-6", "print rr_base"]
    lines += ["alterparam gx=0", "alterparam gy=0", "alterparam gu=0", "reset"]
    for name, t in (("tp", temp_c + dt), ("tm", temp_c - dt)):
        lines += [f"option temp={t:g}", "op", f"let it_{name} = i(VN)", f"print it_{name}"]
    lines.append(".endc")
    return "\n".join(lines)


def figures_from(it, g=G_PROBE, dt=DT_SENS):
    """The bench's figures from the cell currents it[case] (A), cases as in body()."""
    for k in ("base", "xp", "xm", "yp", "ym", "up", "um", "tp", "tm"):
        v = it.get(k)
        if v is None or not math.isfinite(v):
            raise ValueError(f"cell current it_{k} is missing or not finite")
    if not it["base"] > 0:
        raise ValueError(f"cell current {it['base']:.4g} A is not positive")
    sens = (it["tp"] - it["tm"]) / (2 * dt)                 # A/K, the whole cell
    if not sens > 0:
        raise ValueError(f"the cell's current does not rise with temperature ({sens:.4g} A/K)")
    gx = (it["xp"] - it["xm"]) / (2 * g) / sens             # C per K/mm
    gy = (it["yp"] - it["ym"]) / (2 * g) / sens
    return {
        "gradient_x_c_per_k_mm": gx,
        "gradient_y_c_per_k_mm": gy,
        "gradient_c_per_k_mm": max(abs(gx), abs(gy)),
        "sens_pct_per_k": 100 * sens / it["base"],
        "npn_uniform_pct_per_k": 100 * (it["up"] - it["um"]) / (2 * dt) / it["base"],
        "it_ua": it["base"] * 1e6,
    }


def run(env, folder, positions_text):
    units = read_positions(positions_text)
    header = open(env["SIGNOFF_HEADER"]).read()
    netlist, _ = with_dtemp(open(env["SIGNOFF_NETLIST"]).read(), units)
    temp_c = float(env["SIGNOFF_TEMP"])
    deck = spice.build_deck("* Erita: the cell's current under a linear gradient across its npn array",
                            header, netlist, body(temp_c), temp_c)
    figs = spice.figures(spice.run(deck, folder, "gradient", timeout_s=300))
    names = [k for k, *_ in CASES] + ["tp", "tm"]
    it = dict(zip(names, spice.need(figs, *[f"it_{k}" for k in names])))
    rr, = spice.need(figs, "rr_base")
    corner_sims.check_state([temp_c], [it["base"]], [rr])
    out = figures_from(it)
    live = [(x, y) for _, nets, x, y in units if len(set(nets)) > 1]
    out["npn_units"] = len(live)
    out["span_x_um"] = max(x for x, _ in live) - min(x for x, _ in live)
    out["span_y_um"] = max(y for _, y in live) - min(y for _, y in live)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise ValueError("usage: python3 -m model.gradient POSITIONS (build/layout/erita_ptat.npn.csv)")
    env = spice.signoff_env()
    path = Path(argv[0])
    if not path.is_absolute():
        path = spice.ROOT / path
    out = run(env, Path(env["SIGNOFF_DIR"]), path.read_text())
    for k in ("gradient_x_c_per_k_mm", "gradient_y_c_per_k_mm", "gradient_c_per_k_mm"):
        print(f"{k} = {out[k]:.5f}")
    print(f"sens_pct_per_k = {out['sens_pct_per_k']:.5f}")
    print(f"npn_uniform_pct_per_k = {out['npn_uniform_pct_per_k']:.5f}")
    print(f"it_ua = {out['it_ua']:.5f}")
    print(f"npn_units = {out['npn_units']}")
    print(f"span_x_um = {out['span_x_um']:.2f}")
    print(f"span_y_um = {out['span_y_um']:.2f}")
    return 0


if __name__ == "__main__":
    spice.command_main(main)
