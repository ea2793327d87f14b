"""The .control code of the cell and bias benches, verbatim, on stand-in circuits with known answers.

Each stand-in (tests/cases/*.cir) has the node and source names the bench's .control section
uses, and a figure computed here by hand. A wrong sign, a factor of 2, a wrong edge or a failed
check must show as a wrong figure or as an "error:" line with no figure.
"""
import math
import re

import numpy as np
import pytest

from conftest import CASES, ROOT, edit, instances, run_control

LOOP = (CASES / "ptat_loop_twopole.cir").read_text()
LINE = (CASES / "ptat_line_supply.cir").read_text()
STARTUP = (CASES / "ptat_startup_rc.cir").read_text()
BIAS = (CASES / "bias_startup_rc.cir").read_text()


def lag_error_pct(t, tau, ramp=1e-6):
    """|x(t)/x_final - 1| in % of a first-order lag tau after a linear ramp 0 -> final in ramp."""
    return 100.0 * (tau / ramp) * math.expm1(ramp / tau) * math.exp(-t / tau)


# ---- ptat_loop: Middlebrook's two injections --------------------------------------
def twopole_loop(g1=1e-3, g2=1e-3, r1=1e6, c1=238e-12, r2=1e3, c2=159e-12, rg=5e3, cg=0.1e-12):
    """(DC gain dB, unity-gain frequency Hz, phase margin deg) of the stand-in's return ratio."""
    def t(f):
        s = 2j * np.pi * f
        zg = rg + 1 / (s * cg)
        zo = 1 / (1 / r2 + s * c2 + 1 / zg)
        return g1 * r1 / (1 + s * r1 * c1) * g2 * zo / (1 + s * rg * cg)
    f = np.logspace(-2, 9, 110001)
    mag = np.abs(t(f))
    k = np.nonzero(mag < 1)[0][0]
    fu = np.exp(np.interp(0.0, [-np.log(mag[k - 1]), -np.log(mag[k])], np.log(f[k - 1:k + 1])))
    return 20 * np.log10(abs(t(0.01))), fu, 180 + np.angle(t(fu), deg=True)


# (lines of the stand-in changed, the same values for the return ratio)
LOOP_CASES = {
    "as_drawn": ({}, {}),
    "half_gain": ({"G1 n1 vss gf vss 1m": "G1 n1 vss gf vss 0.5m"}, {"g1": 0.5e-3}),
    # GF loaded: at unity gain the injection point's two sides are within 6:1 of each other, so
    # the voltage injection alone is 18 % off and the current injection is needed as well
    "loaded": ({"RG outb gf 5k": "RG outb gf 50k", "CG gf vss 0.1p": "CG gf vss 1p"},
               {"rg": 50e3, "cg": 1e-12}),
}


@pytest.mark.parametrize("case", sorted(LOOP_CASES))
def test_ptat_loop_known_margin_and_unity_gain(tmp_path, case):
    lines, values = LOOP_CASES[case]
    gain_db, fu, pm = twopole_loop(**values)
    if case == "as_drawn":
        assert pm == pytest.approx(59.9, abs=0.1) and fu == pytest.approx(578.8e3, rel=1e-3)
    circuit = LOOP
    for old, new in lines.items():
        circuit = edit(circuit, old, new)
    r = run_control("ptat_loop", circuit, tmp_path)
    assert r.errors == []
    # the DC start (power-up transient, nodesets by alterparam) ran without an ngspice error
    assert [l for l in (r.out + r.err).splitlines() if "rror" in l] == []
    assert r.figures["rg"] == pytest.approx(values.get("rg", 5e3), rel=1e-6)
    assert r.figures["loop_gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert r.figures["ugf_khz"] == pytest.approx(fu / 1e3, rel=0.005)
    assert r.figures["pm_deg"] == pytest.approx(pm, abs=0.3)


@pytest.mark.parametrize("old, new", [
    ("IVZ xdut.outb xdut.gf dc 0 ac 0", "IVZ xdut.gf xdut.outb dc 0 ac 0"),
    ("IIZ 0 xdut.gf dc 0 ac 0", "IIZ xdut.gf 0 dc 0 ac 0"),
])
def test_ptat_loop_swapped_injection_fails(tmp_path, old, new):
    r = run_control("ptat_loop", edit(LOOP, old, new), tmp_path)
    assert "pm_deg" not in r.figures and "ugf_khz" not in r.figures
    assert any("not negative feedback" in e for e in r.errors)


def test_ptat_loop_positive_feedback_fails(tmp_path):
    r = run_control("ptat_loop", edit(LOOP, "G2 vss outb n1 vss 1m", "G2 outb vss n1 vss 1m"),
                    tmp_path)
    assert "pm_deg" not in r.figures
    assert any("not negative feedback" in e for e in r.errors)


def test_ptat_loop_no_unity_crossing_fails(tmp_path):
    # loop gain 0.5 (-6 dB) at every frequency
    r = run_control("ptat_loop", edit(LOOP, "G1 n1 vss gf vss 1m", "G1 n1 vss gf vss 0.5u"),
                    tmp_path)
    assert "pm_deg" not in r.figures and "ugf_khz" not in r.figures
    assert any("never crosses unity" in e for e in r.errors)


# the design current is 1.497 uA: within 20 % is 1.198 .. 1.796 uA
@pytest.mark.parametrize("icell, ok", [("1.5u", True), ("1.25u", True), ("1.74u", True),
                                       ("1.15u", False), ("1.85u", False), ("0.1u", False),
                                       ("-1.5u", False)])
def test_ptat_loop_state_check(tmp_path, icell, ok):
    r = run_control("ptat_loop", edit(LOOP, "ICELL vp vn dc 1.5u", f"ICELL vp vn dc {icell}"),
                    tmp_path)
    if ok:
        assert r.errors == [] and r.figures["pm_deg"] == pytest.approx(59.9, abs=0.3)
    else:
        assert not {"pm_deg", "ugf_khz", "loop_gain_db"} & set(r.figures)
        assert any("20 % from the design value" in e for e in r.errors)


# the cell's V- load: the T-switch, the dump switch, the filter and the wire load as erita_top has
# them (the same instance lines), X1 held at VCM
PTAT_LOAD = ("XSA1", "XSA2", "XRF", "XCF", "XSA3", "XSD", "XSDV", "XW5")


def test_ptat_loop_load_is_the_top():
    top_text = (ROOT / "spice" / "erita_top.spice").read_text()
    top = instances(re.search(r"^\.subckt erita_top.*?$(.*?)^\.ends", top_text, re.M | re.S | re.I).group(1))
    text = (ROOT / "benches" / "ptat_loop.sp").read_text()
    have = instances(text[:re.search(r"^\.control", text, re.M).start()], "XxVv")
    for name in PTAT_LOAD:
        assert have[name] == top[name], name
    assert top["XPTAT"][2] == "VNC" and have["XDUT"][2] == "VNC"
    assert have["VX1"] == ["VX1", "X1", "0", "DC", "0.4"]
    assert "i(vx1)" in text and "i(vn)" not in text


# ---- ptat_line: |I(3.6) - I(3.0)| / I(3.3) ----------------------------------------
@pytest.mark.parametrize("params, line_pct", [
    (".param i0=1.5u a=0 k=0.01 vdd=3.3", 0.6),          # rising: 0.01/V over 0.6 V
    (".param i0=1.5u a=0 k=-0.01 vdd=3.3", 0.6),         # falling, the same size
    # I(3.0) = I0, I(3.3) = 1.09 I0, I(3.6) = 1.36 I0: 33.03 % over I(3.3) (36 % over I(3.0),
    # 26.5 % over I(3.6), 22.9 % to 3.5 V)
    (".param i0=1.5u a=1 k=0 vdd=3.3", 100 * 0.36 / 1.09),
])
def test_ptat_line_known_answer(tmp_path, params, line_pct):
    r = run_control("ptat_line", edit(LINE, ".param i0=1.5u a=0 k=0.01 vdd=3.3", params), tmp_path)
    assert r.errors == []
    assert r.figures["line_pct"] == pytest.approx(line_pct, rel=1e-3)
    assert r.figures["idesign_ua"] == pytest.approx(1.4969, rel=1e-3)


@pytest.mark.parametrize("i0", ["1.0u", "1.85u", "-1.5u"])
def test_ptat_line_wrong_state_fails(tmp_path, i0):
    r = run_control("ptat_line", edit(LINE, ".param i0=1.5u a=0 k=0.01 vdd=3.3",
                                      f".param i0={i0} a=0 k=0.01 vdd=3.3"), tmp_path)
    assert "line_pct" not in r.figures
    assert any("20 % from the design value" in e for e in r.errors)


# ---- ptat_startup: |I(21 us) - I_DC| / I_DC -----------------------------------------
@pytest.mark.parametrize("s", ["1", "-1"])                 # from below and from above
@pytest.mark.parametrize("tau", [4e-6, 2e-6])
def test_ptat_startup_known_answer(tmp_path, s, tau):
    params = f".param i0=1.5u tau={tau:g} s={s} vdd=3.3"
    r = run_control("ptat_startup", edit(STARTUP, ".param i0=1.5u tau=4u s=1 vdd=3.3", params),
                    tmp_path)
    assert r.errors == []
    # at 21 us, not 20 us (0.766 % for 4 us) or the end of the ramp
    assert r.figures["err_pct"] == pytest.approx(lag_error_pct(21e-6, tau), rel=0.01)
    assert r.figures["i_final_ua"] == pytest.approx(1.5, rel=1e-4)


def test_ptat_startup_cell_that_never_starts_reads_100(tmp_path):
    # DC point right, the transient still near zero at 21 us (the cut start-up leg at 125 C)
    r = run_control("ptat_startup", edit(STARTUP, ".param i0=1.5u tau=4u s=1 vdd=3.3",
                                         ".param i0=1.5u tau=1 s=1 vdd=3.3"), tmp_path)
    assert r.errors == []
    assert r.figures["err_pct"] == pytest.approx(100.0, abs=0.01)


# the design current is 1.497 uA: within 10 % is 1.347 .. 1.647 uA
@pytest.mark.parametrize("i0, ok", [("1.38u", True), ("1.62u", True), ("1.30u", False),
                                    ("1.70u", False), ("0.8u", False)])
def test_ptat_startup_dc_state_check(tmp_path, i0, ok):
    r = run_control("ptat_startup", edit(STARTUP, ".param i0=1.5u tau=4u s=1 vdd=3.3",
                                         f".param i0={i0} tau=4u s=1 vdd=3.3"), tmp_path)
    if ok:
        assert r.errors == []
        assert r.figures["err_pct"] == pytest.approx(lag_error_pct(21e-6, 4e-6), rel=0.01)
    else:
        assert "err_pct" not in r.figures
        assert any("10 % from the design value" in e for e in r.errors)


def test_ptat_startup_cell_that_never_starts_reads_against_the_design_value(tmp_path):
    # DC point and current at 21 us both far below the design current (1.497 uA): the cell
    # did not start, and err_pct is its distance from the design value, 100 (1 - 0.1/1.497)
    r = run_control("ptat_startup", edit(STARTUP, ".param i0=1.5u tau=4u s=1 vdd=3.3",
                                         ".param i0=0.1u tau=4u s=1 vdd=3.3"), tmp_path)
    assert r.errors == []
    assert r.figures["err_pct"] == pytest.approx(100 * (1 - 0.1 / 1.497), rel=0.01)



# ---- bias_startup: |I(21 us) - I_DC| / I_DC against the constant-gm design value --------
BIAS_PARAMS = ".param vdd=3.3 iset=12.5u tau=4u s=1"


@pytest.mark.parametrize("s", ["1", "-1"])
@pytest.mark.parametrize("tau", [4e-6, 2e-6])
def test_bias_startup_known_answer(tmp_path, s, tau):
    r = run_control("bias_startup",
                    edit(BIAS, BIAS_PARAMS, f".param vdd=3.3 iset=12.5u tau={tau:g} s={s}"), tmp_path)
    assert r.errors == []
    f = r.figures
    assert f["r_kohm"] == pytest.approx(20.0, rel=1e-6)
    assert f["i_design_ua"] == pytest.approx(12.5, rel=1e-3)
    assert f["i_final_ua"] == pytest.approx(12.5, rel=1e-3)
    assert f["err_pct"] == pytest.approx(lag_error_pct(21e-6, tau), rel=0.01)
    # supply currents at 21 us, from the 1 ohm-fed rail (0.5 mV below 3.3 V)
    assert f["ibias_ua"] == pytest.approx(33.0, rel=1e-3)
    assert f["iota1_ua"] == pytest.approx(330.0, rel=1e-3)
    assert f["iota2_ua"] == pytest.approx(165.0, rel=1e-3)
    assert f["startup_vgs_v"] == pytest.approx(0.3, abs=1e-6)
    assert f["vcm_v"] == pytest.approx(0.4, abs=1e-6)


# the design current is 12.5 uA: within 25 % is 9.375 .. 15.625 uA
@pytest.mark.parametrize("iset, ok", [("10u", True), ("15u", True), ("9u", False), ("16u", False),
                                      ("0.1u", False)])
def test_bias_startup_dc_state_check(tmp_path, iset, ok):
    r = run_control("bias_startup", edit(BIAS, BIAS_PARAMS, f".param vdd=3.3 iset={iset} tau=4u s=1"),
                    tmp_path)
    if ok:
        assert r.errors == []
        assert r.figures["err_pct"] == pytest.approx(lag_error_pct(21e-6, 4e-6), rel=0.01)
    else:
        assert "err_pct" not in r.figures
        assert any("25 % from the constant-gm design value" in e for e in r.errors)
