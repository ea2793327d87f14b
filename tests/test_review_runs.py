"""The review's runs: hv_stress (DR-6), tm_leak (R-4, DR-4), cell_x1 (DR-3): known answers,
worst picks in both orders, and garbled or missing input that must fail."""
import re
import struct
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, edit, run_control
from model import bitstream, cell_x1, design, hv_stress, modulator_temps, spice


# ---- hv_stress: netlist --------------------------------------------------------------------
def test_flatten_known_netlist():
    devs = hv_stress.devices_of(CASES / "hv_top.cir")
    got = {path: (kind, pins) for kind, path, pins in devs}
    assert set(got) == {"xdut.xi1.xp", "xdut.xi1.xn", "xdut.xi2.xp", "xdut.xi2.xn", "xdut.xq", "xlv"}
    assert got["xdut.xi1.xp"] == ("hv", {"d": "xdut.mid", "g": "a", "s": "vdd", "b": "vdd"})
    assert got["xdut.xi2.xn"] == ("hv", {"d": "b", "g": "xdut.mid", "s": "0", "b": "0"})
    assert got["xdut.xq"] == ("npn", {"c": "vdd", "b": "a", "e": "b", "bn": "0"})
    assert got["xlv"][0] == "lv"
    assert hv_stress.tran_stop(CASES / "hv_top.cir") == pytest.approx(3e-9)


@pytest.mark.parametrize("case", ["hv_unknown_sub.cir", "hv_no_ends.cir"])
def test_garbled_netlist_fails(case):
    with pytest.raises(spice.SimError):
        hv_stress.devices_of(CASES / case)


def test_continuation_lines_are_read_in_lower_case(tmp_path):
    # a deck's own lines keep their case; a continued instance line names its nodes as ngspice does
    deck = tmp_path / "cont.sp"
    deck.write_text("* case\n.subckt inv A Y VP\nXP Y A VP VP sg13_hv_pmos w=1u l=0.5u\n.ends inv\n"
                    "XI1 IN\n+ OUT VDD inv\nXQ C B E 0 npn13g2\n.end\n")
    devs = hv_stress.devices_of(deck)
    assert ("hv", "xi1.xp", {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}) in devs


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimError):
        hv_stress.devices_of(tmp_path / "run.sp")


def test_numbers_with_suffixes():
    assert hv_stress.number("23.5u") == pytest.approx(23.5e-6)
    assert hv_stress.number("1n") == pytest.approx(1e-9)
    assert hv_stress.number("2meg") == pytest.approx(2e6)
    assert hv_stress.number("5") == 5.0
    with pytest.raises(spice.SimError):
        hv_stress.number("1.2.3u")


def test_flatten_erita_top(tmp_path):
    """The real circuit: the eighteen core npn units and the summing diode's two, with the cell's nodes."""
    deck = tmp_path / "run.sp"
    incs = [ROOT / "spice" / "sizes" / "erita_bias.spice", ROOT / "spice" / "sizes" / "erita_ota.spice"]
    incs += sorted((ROOT / "spice").glob("erita_*.spice"))
    text = "* flatten check\n" + "".join(f".include {p}\n" for p in incs)
    text += "XDUT vdd 0 vddd vref clk tm rst tpad bs erita_top\n.tran 1n 1u\n.end\n"
    deck.write_text(text)
    devs = hv_stress.devices_of(deck)
    npn = {p: pins for k, p, pins in devs if k == "npn"}
    assert len(npn) == 20
    assert npn["xdut.xptat.xq1a"] == {"c": "xdut.xptat.c1", "b": "xdut.xptat.vb", "e": "xdut.vnc", "bn": "0"}
    assert sum(1 for k, _, _ in devs if k == "hv") > 100


# ---- hv_stress: rawfile and stress -----------------------------------------------------------
def write_raw(path, names, data, npts=None, flags="real"):
    """A binary rawfile as ngspice writes it (header checked against ngspice's in test_read_ngspice_raw)."""
    data = np.asarray(data, dtype="<f8")
    head = ["Title: * case", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0] if npts is None else npts}",
            "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


T = np.array([0.0, 1e-9, 2e-9, 3e-9])
WAVES = {"v(vdd)": [3.3, 3.3, 3.4, 3.3], "v(a)": [0.0, 0.5, 1.0, 2.0],
         "v(xdut.mid)": [3.0, 2.5, -0.2, 1.0], "v(b)": [0.1, 3.2, 3.1, 2.8]}


def case_raw(tmp_path, drop=None):
    names = ["time"] + [n for n in WAVES if n != drop] + ["i(v1)"]
    cols = [T] + [np.array(WAVES[n]) for n in WAVES if n != drop] + [np.zeros(4)]
    path = tmp_path / "hv_stress.raw"
    write_raw(path, names, np.column_stack(cols))
    return path


def test_stress_known_answer(tmp_path):
    devs = hv_stress.devices_of(CASES / "hv_top.cir")
    names, data = hv_stress.read_raw(case_raw(tmp_path))
    figs, counts = hv_stress.stress(devs, names, data)
    assert counts == {"hv": 4, "lv": 1, "npn": 1}
    w = figs["hv_vgs_max"]
    assert (w.value, w.device, w.time) == (pytest.approx(3.6), "xdut.xi2.xp", pytest.approx(2e-9))
    assert w.runners_up(1) == [("xdut.xi1.xp", pytest.approx(3.3))]
    assert figs["hv_vgd_max"].value == pytest.approx(3.3)
    assert figs["hv_vgd_max"].device.startswith("xdut.xi2.")
    assert (figs["hv_vds_max"].value, figs["hv_vds_max"].device) == (pytest.approx(3.6), "xdut.xi1.xp")
    assert figs["hv_vgb_max"].value == pytest.approx(3.6)
    # c - e, not e - c (which never exceeds -0.1 V here)
    w = figs["npn_vce_max"]
    assert (w.value, w.device, w.time) == (pytest.approx(3.2), "xdut.xq", pytest.approx(0.0))
    assert figs["lv_vgs_max"].value == pytest.approx(3.2)
    lines = hv_stress.report(figs, counts)
    assert "hv_vgs_max = 3.6000" in lines
    assert all("=" not in l for l in lines if l.startswith("note:"))


def test_stress_both_orders(tmp_path):
    devs = hv_stress.devices_of(CASES / "hv_top.cir")
    names, data = hv_stress.read_raw(case_raw(tmp_path))
    fwd, _ = hv_stress.stress(devs, names, data)
    rev, _ = hv_stress.stress(list(reversed(devs)), names, data)
    for k in ("hv_vgs_max", "hv_vds_max", "npn_vce_max", "lv_vgs_max"):
        assert (fwd[k].value, fwd[k].device) == (rev[k].value, rev[k].device)
    assert fwd["hv_vgd_max"].value == rev["hv_vgd_max"].value


def test_node_min_known_answer(tmp_path):
    """The lowest node voltage: xdut.mid's -0.2 V at 2 ns, not i(v1)'s column or time's."""
    names, data = hv_stress.read_raw(case_raw(tmp_path))
    assert hv_stress.node_min(names, data) == (pytest.approx(-0.2), "xdut.mid", pytest.approx(2e-9))
    devs = hv_stress.devices_of(CASES / "hv_top.cir")
    figs, counts = hv_stress.stress(devs, names, data)
    lines = hv_stress.report(figs, counts, hv_stress.node_min(names, data))
    assert "node_min_v = -0.2000" in lines
    assert "note: node_min_v -0.2000 V on xdut.mid at 0.0020 us" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_node_min_both_orders(tmp_path, order):
    # two nodes below VSS, -0.30 V (at 1 ns) and -0.45 V (at 3 ns), in either column order;
    # a current of -5 A is not a node voltage
    cols = {"v(p)": [0.0, -0.30, 0.1, 0.2], "v(q)": [0.5, 0.1, 0.0, -0.45], "i(vx)": [0, -5, 0, 0]}
    keys = list(cols)[:2][::order] + ["i(vx)"]
    path = tmp_path / "order.raw"
    write_raw(path, ["time"] + keys, np.column_stack([T] + [np.array(cols[k], float) for k in keys]))
    names, data = hv_stress.read_raw(path)
    assert hv_stress.node_min(names, data) == (pytest.approx(-0.45), "q", pytest.approx(3e-9))


def test_node_min_without_nodes_fails(tmp_path):
    path = tmp_path / "currents.raw"
    write_raw(path, ["time", "i(v1)"], np.column_stack([T, np.zeros(4)]))
    names, data = hv_stress.read_raw(path)
    with pytest.raises(spice.SimError):
        hv_stress.node_min(names, data)


def test_stress_missing_node_fails(tmp_path):
    devs = hv_stress.devices_of(CASES / "hv_top.cir")
    names, data = hv_stress.read_raw(case_raw(tmp_path, drop="v(xdut.mid)"))
    with pytest.raises(spice.SimError):
        hv_stress.stress(devs, names, data)


def test_stress_needs_the_circuit(tmp_path):
    names, data = hv_stress.read_raw(case_raw(tmp_path))
    with pytest.raises(spice.SimError):
        hv_stress.stress([], names, data)


def test_garbled_raw_fails(tmp_path):
    good = case_raw(tmp_path).read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(good[:-8])                                   # one value short
    with pytest.raises(spice.SimError):
        hv_stress.read_raw(cut)
    cplx = tmp_path / "complex.raw"
    write_raw(cplx, ["time", "v(a)"], np.zeros((2, 2)) + [[0, 0], [1, 0]], flags="complex")
    with pytest.raises(spice.SimError):
        hv_stress.read_raw(cplx)
    back = tmp_path / "back.raw"
    write_raw(back, ["time", "v(a)"], [[1e-9, 0.0], [0.0, 1.0]])  # time runs backwards
    with pytest.raises(spice.SimError):
        hv_stress.read_raw(back)
    nan = tmp_path / "nan.raw"
    write_raw(nan, ["time", "v(a)"], [[0.0, 0.0], [1e-9, np.nan]])
    with pytest.raises(spice.SimError):
        hv_stress.read_raw(nan)
    with pytest.raises(spice.SimError):
        hv_stress.read_raw(tmp_path / "none.raw")


def test_read_ngspice_raw(tmp_path):
    """A rawfile that ngspice writes: a 1 V step into an RC of 1 us."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text((CASES / "hv_rc.cir").read_text())
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, timeout=120)
    names, data = hv_stress.read_raw(tmp_path / "hv_rc.raw")
    assert names[0] == "time" and "v(out)" in names and "i(v1)" in names
    out = data[:, names.index("v(out)")]
    t = data[:, 0]
    assert t[-1] == pytest.approx(5e-6)
    assert np.interp(1e-6, t, out) == pytest.approx(1 - np.exp(-(1e-6 - 0.5e-9) / 1e-6), abs=2e-3)
    assert out[-1] == pytest.approx(1 - np.exp(-5), abs=2e-3)


# ---- tm_leak: .control code ------------------------------------------------------------------
def test_tm_leak_known_answer(tmp_path):
    run = run_control("tm_leak", (CASES / "leak_probes.cir").read_text(), tmp_path)
    assert run.errors == []
    f = run.figures
    assert f["it_ua"] == pytest.approx(2.0, rel=1e-6)
    assert f["i_sa3_na"] == pytest.approx(-0.01, rel=1e-4)
    assert f["i_sd_na"] == pytest.approx(-0.02, rel=1e-4)
    assert f["i_sab_na"] == pytest.approx(-0.005, rel=1e-4)
    assert f["i_st1_na"] == pytest.approx(1.0, rel=1e-4)
    assert f["i_st2_na"] == pytest.approx(0.03, rel=1e-4)
    assert f["i_rs1_na"] == pytest.approx(0.04, rel=1e-4)
    assert f["i_dac1_na"] == pytest.approx(-0.05, rel=1e-4)
    assert f["i_pre1_na"] == pytest.approx(-0.06, rel=1e-4)
    assert f["leak_sum_na"] == pytest.approx(-0.075, rel=1e-3)
    assert f["leak_abs_na"] == pytest.approx(0.215, rel=1e-4)
    assert f["leak_ppm"] == pytest.approx(-37.5, rel=1e-3)
    assert f["vcm_load_na"] == pytest.approx(0.3, rel=1e-4)
    assert f["x1_off_mv"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("old, new", [
    ("VX1 x1 0 0.401", "VX1 x1 0 0.41"),                       # X1 not held at VCM
    ("VV1 v1 0 PWL(0 2.6 1.5u 1.4)", "VV1 v1 0 PWL(0 2.6 1.5u 0.5)"),   # V1 out of range
    ("VBX bx1 0 0", "VBX bx1 0 2.9"),                          # DAC1's X switch on
    ("VBXP bxp 0 0", "VBXP bxp 0 2.9"),                        # the preset's X switch on
    ("IXA 0 n17 dc 1.999965u", "IXA 0 n17 dc 2u"),             # the probes do not add up
    ("IT 0 n1 dc 2u", "IT n1 0 dc 2u"),                        # the cell's current reversed
])
def test_tm_leak_bad_state_fails(tmp_path, old, new):
    circuit = edit((CASES / "leak_probes.cir").read_text(), old, new)
    run = run_control("tm_leak", circuit, tmp_path)
    assert run.errors
    assert "leak_sum_na" not in run.figures


def instance_params(path, names):
    """{name: (model, parameters)} of the named X lines of a netlist, nodes left out."""
    out = {}
    for s in hv_stress.logical_lines(path, follow=False):
        tok = s.split()
        if tok[0].upper() in names:
            _, _, sub = hv_stress.instance(s)
            out[tok[0].upper()] = (sub, sorted(t for t in tok if "=" in t))
    return out


LEAK_DEVICES = {"XSA1", "XSA2", "XSA3", "XSD", "XSDV", "XMDP", "XDG1", "XDG2", "XST1", "XST2",
                "XST3", "XCI1", "XOTA1", "XDAC1", "XRS1"}


@pytest.mark.parametrize("bench, names", [
    ("tm_leak", LEAK_DEVICES),
    ("cell_x1", {"XSA1", "XSA2", "XSA3", "XSD", "XSDV", "XMDP", "XDG1", "XDG2"}),
])
def test_bench_devices_are_erita_tops(bench, names):
    """The benches draw the cell's switches and the integrator as erita_top does."""
    top = instance_params(ROOT / "spice" / "erita_top.spice", names)
    mine = instance_params(ROOT / "benches" / f"{bench}.sp", names)
    assert set(top) == names and set(mine) == names
    assert mine == top


# ---- cell_x1 ---------------------------------------------------------------------------------
def test_window_after_rst():
    # RST falls at 1.5 us, with CLK's rising edge there: the first edge after RST is at 2.0 us
    assert cell_x1.window(10, settle=0)[0] == pytest.approx(2.0e-6)
    assert cell_x1.window(10, settle=16)[0] == pytest.approx(10.0e-6)
    w0, w1 = cell_x1.window(64)
    assert w0 == pytest.approx(2.0e-6 + design.SETTLE_CLOCKS * 500e-9)
    assert w0 == pytest.approx(bitstream.first_counted_clock() * design.T_CLK)
    assert w1 - w0 == pytest.approx(64 * 500e-9)


def test_read_x1_case():
    t, x1, vcm = cell_x1.read_x1(CASES / "x1_wave.txt")
    assert t.size == 7 and x1.min() == pytest.approx(0.25) and np.all(vcm == 0.4)
    with pytest.raises(spice.SimError):
        cell_x1.read_x1(CASES / "x1_garbled.txt")
    with pytest.raises(spice.SimError):
        cell_x1.read_x1(CASES / "bs_third.txt")               # two columns


def test_cut_and_mean_known():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    tt, vv = cell_x1.cut(t, v, 1.5, 3.5)
    assert np.allclose(tt, [0.0, 0.5, 1.5, 2.0]) and np.allclose(vv, [15, 20, 30, 35])
    assert cell_x1.mean_over(t, v, 1.0, 3.0) == pytest.approx(20.0)
    step = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    assert cell_x1.mean_over(t, step, 0.0, 4.0) == pytest.approx(2.5 / 4)
    with pytest.raises(spice.SimError):
        cell_x1.cut(t, v, 3.0, 5.0)                           # past the end
    with pytest.raises(spice.SimError):
        cell_x1.cut(t[::-1], v, 1.0, 2.0)


def test_source_text_in_ngspice(tmp_path):
    """The written PWL and window, read by ngspice: 0 -> 1 V in 1 us, then 1 V, into 1 kohm;
    the charge from 0.5 to 2 us is 1.375 nC, out of the source's + node."""
    t = np.array([0.0, 1e-6, 2e-6])
    text = cell_x1.source_text(0.5e-6, 2e-6, pwl=(t, np.array([0.0, 1.0, 1.0])))
    (tmp_path / "x1_source.inc").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text("* pwl case\n.include x1_source.inc\nR1 x1 0 1k\n"
                                      ".tran 1n {tw1} 0 10n\n"
                                      ".meas tran q_c integ i(vx1) from={tw0} to={tw1}\n.end\n")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    q = spice.need(spice.figures(p.stdout), "q_c")[0]
    assert q == pytest.approx(-1.375e-9, rel=1e-3)
    held = cell_x1.source_text(0.5e-6, 2e-6, hold=0.4)
    assert "VX1 x1 0 dc 0.400000" in held
    with pytest.raises(ValueError):
        cell_x1.source_text(0.0, 1e-6)


def test_q_err_known_and_sign():
    # held: 2 uA over 5 us = 10 pC, 1 pC a clock; driven: 10.1 pC in 10 clocks -> +1 %
    assert cell_x1.q_err_pct(10.1e-12, 10, 10e-12, 5e-6) == pytest.approx(1.0)
    assert cell_x1.q_err_pct(9.9e-12, 10, 10e-12, 5e-6) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        cell_x1.q_err_pct(-10.1e-12, 10, 10e-12, 5e-6)      # swapped sign
    with pytest.raises(ValueError):
        cell_x1.q_err_pct(10.1e-12, 10, 0.0, 5e-6)


def test_worst_both_orders():
    assert cell_x1.worst([0.1, -0.3]) == pytest.approx(0.3)
    assert cell_x1.worst([-0.3, 0.1]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        cell_x1.worst([])
    with pytest.raises(ValueError):
        cell_x1.worst([0.1, float("nan")])


def two_runs(tmp_path, scale):
    """Two runs of hv_top.cir: the case waves, and the same scaled by `scale` in a second rawfile."""
    deck = tmp_path / "run.sp"
    deck.write_text((CASES / "hv_top.cir").read_text())
    a = case_raw(tmp_path)
    names, data = hv_stress.read_raw(a)
    b = tmp_path / "second.raw"
    more = data.copy()
    more[:, 1:] *= scale
    write_raw(b, names, more)
    return [(deck, a, 3e-9), (deck, b, 3e-9)]


@pytest.mark.parametrize("order", [1, -1])
def test_stress_over_runs_takes_the_worst(tmp_path, order):
    """Over two runs: the larger of each figure and the lower node, whichever run comes first."""
    runs = two_runs(tmp_path, 1.05)[::order]
    figs, counts, low = hv_stress.of_runs(runs)
    assert counts == {"hv": 4, "lv": 1, "npn": 1}
    assert figs["hv_vgs_max"].value == pytest.approx(3.6 * 1.05)
    assert figs["npn_vce_max"].value == pytest.approx(3.2 * 1.05)
    assert low[:2] == (pytest.approx(-0.2 * 1.05), "xdut.mid")
    runs = two_runs(tmp_path, 0.5)[::order]
    figs, _, low = hv_stress.of_runs(runs)
    assert figs["hv_vgs_max"].value == pytest.approx(3.6)
    assert low[0] == pytest.approx(-0.2)


def test_stress_over_runs_cut_short_or_none_fails(tmp_path):
    runs = two_runs(tmp_path, 1.0)
    with pytest.raises(spice.SimError):
        hv_stress.of_runs([runs[0], (runs[1][0], runs[1][1], 5e-9)])
    with pytest.raises(spice.SimError):
        hv_stress.of_runs([])


@pytest.mark.parametrize("order", [1, -1])
def test_stress_lines_name_the_worst_run(tmp_path, order):
    runs = two_runs(tmp_path, 1.05)
    cold = hv_stress.of_runs(runs[:1])
    hot = hv_stress.of_runs(runs[1:])
    stress = dict([("m40", cold), ("125", hot)][::order])
    lines = modulator_temps.stress_lines(stress)
    assert f"hv_vgs_max = {3.6 * 1.05:.4f}" in lines
    assert any(l.startswith("note: hv_vgs_max") and l.endswith("of the 125 run") for l in lines)
    assert f"node_min_v = {-0.2 * 1.05:.4f}" in lines
    assert all("=" not in l for l in lines if l.startswith("note:"))


def test_simplify_known_answers():
    t = np.linspace(0.0, 1.0, 101)
    tt, vv = cell_x1.simplify(t, 2.0 * t)                      # a straight line: its two ends
    assert np.allclose(tt, [0.0, 1.0]) and np.allclose(vv, [0.0, 2.0])
    tri = np.minimum(t, 1.0 - t)                                # a peak of 0.5 at 0.5 stays
    tt, vv = cell_x1.simplify(t, tri, tol=1e-3)
    assert np.allclose(tt, [0.0, 0.5, 1.0]) and np.allclose(vv, [0.0, 0.5, 0.0])
    # a 5 mV step between two points is kept at 1 mV and dropped at 10 mV
    step = np.where(t < 0.5, 0.0, 5e-3)
    assert np.max(np.abs(np.interp(t, *cell_x1.simplify(t, step, tol=1e-3)) - step)) <= 1e-3
    assert cell_x1.simplify(t, step, tol=1e-2)[0].size == 2


def test_simplify_stays_within_its_tolerance():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.1, 1.0, 2000))
    v = np.cumsum(rng.normal(0.0, 1e-3, 2000))
    tt, vv = cell_x1.simplify(t, v, tol=2e-3)
    assert tt.size < t.size / 4
    assert np.max(np.abs(np.interp(t, tt, vv) - v)) <= 2e-3 + 1e-12


def test_simplify_garbled_fails():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    with pytest.raises(spice.SimError):
        cell_x1.simplify(t, np.zeros(4))                       # time does not increase
    with pytest.raises(spice.SimError):
        cell_x1.simplify(np.array([0.0, 1.0]), np.zeros(3))   # lengths differ
    with pytest.raises(ValueError):
        cell_x1.simplify(np.array([0.0, 1.0]), np.zeros(2), tol=0.0)


def test_cell_state_maps_the_tops_nodes():
    ic = (".ic v(vdd) = 3.3\n.ic v(xdut.xptat.vb) = 1.1\n.ic v(xdut.vnc) = 0.43\n"
          ".ic v(xdut.x1) = 0.4\n.ic v(xdut.xptat.xq1.t) = 0\n")
    text = cell_x1.cell_state(ic, {"xptat.vb", "vnc", "vdd"})
    lines = [l for l in text.splitlines() if not l.startswith("*")]
    # vdd is the bench's own source node, not the top instance's: left out; x1 is not a node here
    assert lines == [".nodeset v(xptat.vb)=1.1", ".nodeset v(vnc)=0.43"]
    with pytest.raises(spice.SimError):
        cell_x1.cell_state(".ic v(xdut.vnc) = 0.43\n", {"vnc"})          # none of the cell's
    with pytest.raises(spice.SimError):
        cell_x1.cell_state(".ic v(xdut.xptat.vb) 1.1\n", {"xptat.vb"})   # garbled


def test_cell_state_leaves_out_the_io():
    ic = ".ic v(xdut.xptat.vb) = 1.1\n.ic v(xdut.xio.cl1) = 1.4\n.ic v(xdut.vddl) = 2.4\n"
    text = cell_x1.cell_state(ic, {"xptat.vb", "xio.cl1", "vddl"})
    assert "xio.cl1" not in text and ".nodeset v(vddl)=2.4" in text
