"""tools/layout_rules.py: LU.b and wide-metal spacing known answers, worst picks, bad input."""
import io
import json
import os
import re
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path

import klayout.db as db
import pytest

import layout_rules
from conftest import ROOT
from model import spice

SCRIPT = ROOT / "tools" / "layout_rules.py"
ACTIV, CONT, PSD, IND, NWELL = (1, 0), (6, 0), (14, 0), (27, 0), (31, 0)
M1, M3, TM2 = (8, 0), (30, 0), (134, 0)


def write_gds(path, shapes, cell="TOP"):
    """A GDS with one cell holding boxes [(layer, (x1, y1, x2, y2) in um)]."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for ld, box in shapes:
        top.shapes(ly.layer(*ld)).insert(db.DBox(*box))
    ly.write(str(path))
    return path


def measure(tmp_path, shapes, *args):
    """(exit status, figures, error lines) of the script on a GDS of shapes, in this process."""
    path = write_gds(tmp_path / "t.gds", shapes)
    out = io.StringIO()
    with redirect_stdout(out):
        rc = layout_rules.main([str(path), *args])
    text = out.getvalue()
    return rc, spice.figures(text), [l for l in text.splitlines() if l.startswith("error:")]


def tie(x, y):
    """A 1 um substrate tie at (x, y): p+ Activ under pSD with one contact."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def lines(ld, width, gap, run, other_width=None, run2=None, y=0.0):
    """Two horizontal lines on ld: width and other_width wide, gap apart, run and run2 long."""
    other_width = width if other_width is None else other_width
    run2 = run if run2 is None else run2
    return [(ld, (0, y, run, y + width)),
            (ld, (0, y + width + gap, run2, y + width + gap + other_width))]


# ---- LU.b --------------------------------------------------------------------
@pytest.mark.parametrize("far_x, viol, worst", [(26, 1, 25.0), (16, 0, 15.0), (21, 0, 20.0)])
def test_lu_b_far_end_decides(tmp_path, far_x, viol, worst):
    # near edge 5 um from the tie, far edge far_x - 1 um: the far part decides; 20 um is allowed
    rc, f, _ = measure(tmp_path, tie(0, 0) + nplus(6, 0, far_x, 1))
    assert rc == 0
    assert f["lu_b_violations"] == viol
    assert f["lu_b_worst_um"] == pytest.approx(worst, abs=0.005)


@pytest.mark.parametrize("dx, dy, viol, worst", [(15, 20, 1, 25.0), (12, 12, 0, 16.971)])
def test_lu_b_euclidean_diagonal(tmp_path, dx, dy, viol, worst):
    # far corner of a 1 um N+ square at (1 + dx, 1 + dy) from the tie's corner (1, 1):
    # 25 um, not 20 (square) or 35 (Manhattan); 16.97 um passes where Manhattan (24) would not
    rc, f, _ = measure(tmp_path, tie(0, 0) + nplus(dx, dy, dx + 1, dy + 1))
    assert rc == 0
    assert f["lu_b_violations"] == viol
    assert f["lu_b_worst_um"] == pytest.approx(worst, abs=0.005)


@pytest.mark.parametrize("far_first", [True, False])
@pytest.mark.parametrize("far_on_x", [True, False])
def test_lu_b_worst_of_two_both_orders(tmp_path, far_first, far_on_x):
    far = nplus(6, 0, 26, 1) if far_on_x else nplus(0, 6, 1, 26)     # 25 um
    near = nplus(0, 6, 1, 16) if far_on_x else nplus(6, 0, 16, 1)    # 15 um
    areas = far + near if far_first else near + far
    rc, f, _ = measure(tmp_path, tie(0, 0) + areas)
    assert rc == 0
    assert f["lu_b_violations"] == 1
    assert f["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)


def test_lu_b_nplus_in_nwell_ignored(tmp_path):
    # a 15 um area counts; one 60 um away inside NWell (an n-tap or PMOS region) does not
    shapes = tie(0, 0) + nplus(6, 0, 16, 1) + nplus(40, 0, 60, 1) + [(NWELL, (39, -1, 61, 2))]
    rc, f, _ = measure(tmp_path, shapes)
    assert rc == 0
    assert f["lu_b_violations"] == 0
    assert f["lu_b_worst_um"] == pytest.approx(15.0, abs=0.005)


@pytest.mark.parametrize("kind", ["in_nwell", "no_contact"])
def test_lu_b_false_tie_not_counted(tmp_path, kind):
    # a p+ area 1 um beyond the N+ far end would bring the worst down to 1.5 um, were it a tie
    if kind == "in_nwell":
        extra = tie(27, 0) + [(NWELL, (26.5, -1, 29, 2))]
    else:
        extra = [s for s in tie(27, 0) if s[0] != CONT]
    rc, f, _ = measure(tmp_path, tie(0, 0) + nplus(6, 0, 26, 1) + extra)
    assert rc == 0
    assert f["lu_b_violations"] == 1
    assert f["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)


def test_lu_b_second_tie_counts(tmp_path):
    # the same area with a real tie beyond its far end: worst is the middle, 15 um from both
    rc, f, _ = measure(tmp_path, tie(0, 0) + nplus(6, 0, 26, 1) + tie(31, 0))
    assert rc == 0
    assert f["lu_b_violations"] == 0
    assert f["lu_b_worst_um"] == pytest.approx(15.0, abs=0.005)


def test_lu_b_no_tie_fails(tmp_path):
    rc, f, errors = measure(tmp_path, nplus(0, 0, 2, 1) + nplus(5, 0, 7, 1))
    assert rc != 0
    assert "lu_b_worst_um" not in f
    assert f["lu_b_violations"] == 2
    assert errors and "no substrate tie" in errors[0]


def test_lu_b_no_nplus(tmp_path):
    rc, f, _ = measure(tmp_path, tie(0, 0) + lines(M1, 0.5, 0.3, 2, y=5))
    assert rc == 0
    assert f["lu_b_violations"] == 0
    assert f["lu_b_worst_um"] == 0


# ---- wide-metal spacing ------------------------------------------------------
@pytest.mark.parametrize("rule, ld, width, run, gap, viol", [
    ("m1_e", M1, 0.5, 2.0, 0.20, 1), ("m1_e", M1, 0.5, 2.0, 0.25, 0),
    ("m3_e", M3, 0.5, 2.0, 0.23, 1), ("m3_e", M3, 0.5, 2.0, 0.25, 0),
    ("m1_f", M1, 11.0, 12.0, 0.5, 1), ("m1_f", M1, 11.0, 12.0, 0.7, 0),
    ("tm2_br", TM2, 6.0, 60.0, 4.5, 1), ("tm2_br", TM2, 6.0, 60.0, 5.5, 0)])
def test_wide_rule_gap(tmp_path, rule, ld, width, run, gap, viol):
    """Two wide lines gap apart: this rule alone counts them (the total equals its count)."""
    rc, f, _ = measure(tmp_path, lines(ld, width, gap, run))
    assert rc == 0
    assert f[f"{rule}_violations"] == viol
    assert f[f"{rule}_space_min_um"] == pytest.approx(gap, abs=1e-6)
    assert f["wide_space_violations"] == viol


def test_m1_e_one_wide_line_enough(tmp_path):
    rc, f, _ = measure(tmp_path, lines(M1, 0.5, 0.20, 2.0, other_width=0.2))
    assert rc == 0
    assert f["m1_e_violations"] == 1
    assert f["m1_e_space_min_um"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("width", [0.25, 0.30])
def test_m1_e_narrow_lines_not_this_rule(tmp_path, width):
    # 0.3 um is not wider than 0.3 um
    rc, f, _ = measure(tmp_path, lines(M1, width, 0.20, 2.0))
    assert rc == 0
    assert f["m1_e_violations"] == 0
    assert "m1_e_space_min_um" not in f


@pytest.mark.parametrize("run2, viol", [(0.8, 0), (1.0, 0), (1.2, 1)])
def test_m1_e_parallel_run(tmp_path, run2, viol):
    # a run of more than 1 um
    rc, f, _ = measure(tmp_path, lines(M1, 0.5, 0.20, 2.0, run2=run2))
    assert rc == 0
    assert f["m1_e_violations"] == viol


@pytest.mark.parametrize("tab, viol", [(0.6, 0), (1.2, 1)])
def test_m1_e_run_beside_the_wide_part(tmp_path, tab, viol):
    # a 0.2 um line, 0.5 um wide over its first `tab` um only, 0.2 um from a 0.2 um line over
    # 3 um: the parallel run beside the wide part is what counts
    shapes = [(M1, (0, 0, 3, 0.2)), (M1, (0, -0.3, tab, 0.2)), (M1, (0, 0.4, 3, 0.6))]
    rc, f, _ = measure(tmp_path, shapes)
    assert rc == 0
    assert f["m1_e_violations"] == viol


@pytest.mark.parametrize("pair_first", [True, False])
def test_wide_space_smallest_both_orders(tmp_path, pair_first):
    a = lines(M1, 0.5, 0.20, 2.0)
    b = lines(M1, 0.5, 0.21, 2.0, y=5)
    rc, f, _ = measure(tmp_path, a + b if pair_first else b + a)
    assert rc == 0
    assert f["m1_e_violations"] == 2
    assert f["m1_e_space_min_um"] == pytest.approx(0.20, abs=1e-6)


def test_m3_e_width_is_metaln(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal3 (0.39 um)
    rc, f, _ = measure(tmp_path, lines(M3, 0.35, 0.23, 2.0))
    assert rc == 0
    assert f["m3_e_violations"] == 0
    assert "m3_e_space_min_um" not in f


def test_m1_f_short_run_not_this_rule(tmp_path):
    # 11 um wide lines over a run of 9 um
    rc, f, _ = measure(tmp_path, lines(M1, 11.0, 0.5, 12.0, run2=9.0))
    assert rc == 0
    assert f["m1_f_violations"] == 0


def test_tm2_br_not_in_ind(tmp_path):
    rc, f, _ = measure(tmp_path, lines(TM2, 6.0, 4.5, 60.0) + [(IND, (-1, -1, 61, 18))])
    assert rc == 0
    assert f["tm2_br_violations"] == 0


def test_wide_space_total(tmp_path):
    shapes = lines(M1, 0.5, 0.2, 2.0) + lines(M3, 0.5, 0.23, 2.0) + lines(TM2, 6.0, 4.5, 60.0)
    rc, f, _ = measure(tmp_path, shapes)
    assert rc == 0
    assert (f["m1_e_violations"], f["m3_e_violations"], f["tm2_br_violations"]) == (1, 1, 1)
    assert f["wide_space_violations"] == 3


# ---- the command line and bad input -------------------------------------------
def run(*args):
    proc = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, timeout=60)
    return proc.returncode, proc.stdout


def figure_names():
    names = ["lu_b_violations", "lu_b_worst_um", "wide_space_violations"]
    for rule in layout_rules.WIDE_RULES:
        names += [f"{rule[1]}_violations", f"{rule[1]}_space_min_um"]
    return set(names)


def test_command_line_prints_figures(tmp_path):
    shapes = tie(0, 0) + nplus(6, 0, 26, 1) + lines(M1, 0.5, 0.2, 2, y=5)
    path = write_gds(tmp_path / "a.gds", shapes, cell="blk")
    rc, out = run(path, "--cell", "blk")
    assert rc == 0
    f = spice.figures(out)
    assert (f["lu_b_violations"], f["m1_e_violations"]) == (1, 1)
    assert set(f) <= figure_names()
    assert all(re.fullmatch(r"[a-z0-9_]+ = [0-9.]+|note: .*", l) for l in out.splitlines())


def test_missing_file_fails(tmp_path):
    rc, out = run(tmp_path / "nothing.gds")
    assert rc != 0 and out.startswith("error:")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 10)
    rc, out = run(path)
    assert rc != 0 and out.startswith("error:")
    assert "lu_b" not in out


def test_wrong_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", tie(0, 0) + nplus(6, 0, 16, 1))
    rc, out = run(path, "--cell", "NOCELL")
    assert rc != 0 and out.startswith("error:") and "NOCELL" in out


def test_several_top_cells_need_a_name(tmp_path):
    ly = db.Layout()
    for name in ("A", "B"):
        ly.create_cell(name).shapes(ly.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    ly.write(str(path))
    rc, out = run(path)
    assert rc != 0 and out.startswith("error:")


# ---- the kit's values ---------------------------------------------------------
DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"


@pytest.mark.skipif(not DRC.is_dir(), reason="the SG13G2 kit is not installed")
def test_values_are_the_kits():
    rules = json.loads((DRC / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert layout_rules.LU_B == rules["LU_b"]
    for name, _, _, space, width, run_ in layout_rules.WIDE_RULES:
        metal, suffix = name.split(".")
        key = {"M1": "M1", "TM2": "TM2"}.get(metal, "Mn") + "_" + suffix
        assert (space, width, run_) == (rules[key], rules[key + "_w"], rules[key + "_cr"]), name
    layers = dict(re.findall(r"^(\w+) = get_polygons\((\d+, \d+)\)",
                             (DRC / "rule_decks/layers_def.drc").read_text(), re.M))
    kit = {k: tuple(int(x) for x in v.split(", ")) for k, v in layers.items()}
    assert (kit["activ_drw"], kit["cont_drw"], kit["psd_drw"], kit["nsd_block"], kit["nwell_drw"],
            kit["pwell_block"], kit["ind_drw"]) == (
        layout_rules.ACTIV, layout_rules.CONT, layout_rules.PSD, layout_rules.NSD_BLOCK,
        layout_rules.NWELL, layout_rules.PWELL_BLOCK, layout_rules.IND)
    metals = {"M1": "metal1_drw", "M2": "metal2_drw", "M3": "metal3_drw", "M4": "metal4_drw",
              "M5": "metal5_drw", "TM2": "topmetal2_drw"}
    for name, _, ld, *_ in layout_rules.WIDE_RULES:
        assert kit[metals[name.split(".")[0]]] == ld, name


def test_netlist_must_define_the_top_cell(tmp_path):
    """--netlist ties the figures to the simulated circuit: its .subckt must be the GDS's top cell."""
    gds = write_gds(tmp_path / "t.gds", [(M1, (0, 0, 1, 1))], cell="erita_ptat")
    good = tmp_path / "good.spice"
    good.write_text("* x\n.subckt erita_ptat VP VN VSS\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text("* x\n.subckt erita_bias A B\n.ends\n")
    assert layout_rules.main([str(gds), "--netlist", str(good)]) == 0
    for netlist in (other, tmp_path / "missing.spice"):
        out = io.StringIO()
        with redirect_stdout(out):
            rc = layout_rules.main([str(gds), "--netlist", str(netlist)])
        assert rc == 1 and out.getvalue().startswith("error:")
