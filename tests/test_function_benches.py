"""dac_tran: its .control code, verbatim, on a stand-in circuit with known answers, and its netlist
against erita_top's (ota1_settle's tests are in tests/test_settle.py).

The stand-in (tests/cases/dac_loop.cir) carries the bench's node, source and .csparam names: a
clock whose D turns from 1 to 0 in clock 4, so the bench measures clocks 3 (D = 1) and 4 (D = 0),
with waveforms whose figures are worked out here. A wrong sign, a factor
of 2, a wrong edge or clock, a wrong pick of the worst, or a failed check must show as a wrong
figure or as an "error:" line with no figure.
"""
import math
import re

import pytest

from conftest import CASES, ROOT, edit, run_control
from conftest import instances as netlist_instances

DAC = (CASES / "dac_loop.cir").read_text()

DAC_PARAMS = (".param q1=1.61p q0=3f q2a=0.65p q2b=0.6p crep1=1p crep2=0.5p dp1=0.16m tpr=0.2m "
              "dbp=0.1m x1v=0.402")
DAC_FIGURES = {"q_pc", "q_ideal_pc", "q_err_pct", "q_idle_fc", "q2_err_pct", "q2_err_d1_pct",
               "q2_err_d0_pct", "tp_fall_ns", "settle_ppm", "cref_pf", "cs2_pf", "turn_clock"}


def with_params(template, line, **values):
    """The stand-in with some .param values of its first line changed."""
    old = dict(kv.split("=") for kv in line.split()[1:])
    old.update({k: str(v) for k, v in values.items()})
    return edit(template, line, ".param " + " ".join(f"{k}={v}" for k, v in old.items()))


def ngspice_errors(r):
    """ngspice's own error and warning lines (a vector used before it exists, a bad expression):
    the .control code must not reach any, whether it measures or reports a failed check."""
    return [l for l in (r.out + r.err).splitlines() if re.match(r"\s*(Error|Warning)\b", l)]


def dac(**values):
    return with_params(DAC, DAC_PARAMS, **values)


# ---- dac_tran ------------------------------------------------------------------------
def v1_at(t):
    """The stand-in's V1."""
    return 1.9 - 0.2e6 * (t - 2e-6)


def q2_err(q, t_fall):
    ideal = 0.5e-12 * (v1_at(t_fall) - 0.401)
    return 100 * (q - ideal) / ideal


# P2E falls at 2.981 us in clock 3 and at 3.481 us in clock 4
T_FALL = (2.981e-6, 3.481e-6)


@pytest.mark.parametrize("order", ["first_worse", "second_worse"])
def test_dac_known_answer(tmp_path, order):
    # first_worse: C_s2's error is larger in clock 3 (+0.40 % against -0.10 %) and DAC1's IN side
    # is further off in phase 1 (312 ppm against 187 ppm); second_worse: both the other way
    if order == "first_worse":
        q2a, q2b, dp1 = 0.6540e-12, 0.6008e-12, 0.5e-3
    else:
        q2a, q2b, dp1 = 0.6527e-12, 0.5984e-12, 0.16e-3
    tpr, dbp = 0.2e-3, 0.1e-3
    e1, e0 = q2_err(q2a, T_FALL[0]), q2_err(q2b, T_FALL[1])
    assert (abs(e1) > abs(e0)) == (order == "first_worse")
    r = run_control("dac_tran", dac(q2a=f"{q2a:g}", q2b=f"{q2b:g}", dp1=f"{dp1:g}"), tmp_path)
    assert r.rc == 0 and ngspice_errors(r) == []
    assert r.errors == []
    f = r.figures
    assert f["turn_clock"] == 4
    assert f["cref_pf"] == pytest.approx(1.0, rel=1e-4)
    assert f["cs2_pf"] == pytest.approx(0.5, rel=1e-4)
    # DAC1: 1.61 pC against 1 pF (1.2 V + 0.402 V) = 1.602 pC: +0.4994 %
    assert f["q_pc"] == pytest.approx(1.61, rel=1e-5)
    assert f["q_ideal_pc"] == pytest.approx(1.602, rel=1e-6)
    assert f["q_err_pct"] == pytest.approx(100 * (1.61 - 1.602) / 1.602, abs=1e-3)
    assert f["q_idle_fc"] == pytest.approx(3.0, rel=1e-4)
    # C_s2 in each clock, and the one of larger size
    assert f["q2_err_d1_pct"] == pytest.approx(e1, abs=5e-3)
    assert f["q2_err_d0_pct"] == pytest.approx(e0, abs=5e-3)
    worst = e1 if abs(e1) > abs(e0) else e0
    assert f["q2_err_pct"] == pytest.approx(worst, abs=5e-3)
    # IN side: 1.38 V falling linearly to 0.2 mV in 34.5 ns: 90 % to 10 % in 27.60 ns
    assert f["tp_fall_ns"] == pytest.approx(0.8 * 1.38 * 34.5 / (1.38 - tpr), abs=0.02)
    # settling over VREF + X1 = 1.602 V: dp1 in phase 1, tpr + dbp in phase 2
    p1, p2 = 1e6 * dp1 / 1.602, 1e6 * (tpr + dbp) / 1.602
    assert f["settle_p1_ppm"] == pytest.approx(p1, rel=1e-3)
    assert f["settle_p2_ppm"] == pytest.approx(p2, rel=1e-3)
    assert f["settle_ppm"] == pytest.approx(max(p1, p2), rel=1e-3)


def no_dac_figure(r):
    return not DAC_FIGURES & set(r.figures)


@pytest.mark.parametrize("old, new, words", [
    ("VAM1 x1 x1a 0", "VAM1 x1a x1 0", "DAC1 gives charge"),
    ("VAM2 x2c x2 0", "VAM2 x2 x2c 0", "C_s2 takes charge"),
])
def test_dac_swapped_ammeter_fails(tmp_path, old, new, words):
    r = run_control("dac_tran", edit(dac(), old, new), tmp_path)
    assert r.rc == 0 and ngspice_errors(r) == []
    assert no_dac_figure(r)
    assert any(words in e for e in r.errors)


@pytest.mark.parametrize("crep1, crep2", [("0.7p", "0.5p"), ("1p", "0.65p")])
def test_dac_replica_off_its_value_fails(tmp_path, crep1, crep2):
    r = run_control("dac_tran", dac(crep1=crep1, crep2=crep2), tmp_path)
    assert r.rc == 0 and ngspice_errors(r) == []
    assert no_dac_figure(r)
    assert any("replica" in e for e in r.errors)


def test_dac_loop_that_never_turns_fails(tmp_path):
    r = run_control("dac_tran", edit(dac(), "VD d 0 PWL(0 0 2.1u 0 2.102u 2.5 3.1u 2.5 3.102u 0)",
                                     "VD d 0 0"), tmp_path)
    assert r.rc == 0 and ngspice_errors(r) == []
    assert no_dac_figure(r)
    assert any("did not turn" in e for e in r.errors)


def test_dac_missing_phase_edges_fail(tmp_path):
    r = run_control("dac_tran", edit(dac(), "VP1E p1e 0 PULSE(0 2.5 1.009u 2n 2n 219n 500n)",
                                     "VP1E p1e 0 0"), tmp_path)
    assert r.rc == 0 and ngspice_errors(r) == []
    assert no_dac_figure(r)
    assert any("no P1E or P2E edges" in e for e in r.errors)


def test_dac_ota_out_of_range_fails(tmp_path):
    r = run_control("dac_tran", dac(x1v="0.42"), tmp_path)
    assert r.rc == 0 and ngspice_errors(r) == []
    assert no_dac_figure(r)
    assert any("not in its range" in e for e in r.errors)


def test_dac_in_side_that_does_not_fall_fails(tmp_path):
    r = run_control("dac_tran", dac(tpr="0.3"), tmp_path)
    assert r.rc == 0 and ngspice_errors(r) == []
    assert no_dac_figure(r)
    assert any("does not fall" in e for e in r.errors)


# ---- the benches' circuits ------------------------------------------------------------
def instances(text):
    """{NAME: tokens} of the X and V lines of a netlist."""
    return netlist_instances(text, "XxVv")


def top_body():
    text = (ROOT / "spice" / "erita_top.spice").read_text()
    return instances(re.search(r"^\.subckt erita_top.*?$(.*?)^\.ends", text, re.M | re.S | re.I).group(1))


def netlist(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return text[:re.search(r"^\.control", text, re.M | re.I).start()]


def test_dac_tran_netlist_is_the_top():
    have = instances(netlist("dac_tran"))
    top = top_body()
    assert {"XIO", "XCTRL", "XOTA1", "XOTA2", "XDAC1", "XCS2", "XDAC2", "XDACB", "XCMP"} <= set(top)
    # the ammeters move DAC1's X pin (port 4) to X1A and C_s2's to X2C
    moved = {"XDAC1": {4: "X1A"}, "XCS2": {4: "X2C"}}
    for name, tokens in top.items():
        want = list(tokens)
        for pin, node in moved.get(name, {}).items():
            assert want[pin] in ("X1", "X2")
            want[pin] = node
        assert have.get(name) == want, f"dac_tran: {name} differs from erita_top"
    assert have["VAM1"] == ["VAM1", "X1", "X1A", "0"]
    assert have["VAM2"] == ["VAM2", "X2C", "X2", "0"]
    # nothing else on the top's nets: the BS load and the replicas only
    extra = {n for n in have if n.startswith("X")} - set(top)
    assert extra == {"XLN", "XLP", "XCR1", "XCR2"}


def test_replicas_have_the_branch_sizes():
    have = instances(netlist("dac_tran"))
    top = top_body()

    def size(tokens, keys):
        return {k: next(t.split("=")[1] for t in tokens if t.startswith(k + "=")) for k in keys}
    assert size(have["XCR1"], ("W", "L")) == {"W": size(top["XDAC1"], ("CW",))["CW"],
                                              "L": size(top["XDAC1"], ("CL",))["CL"]}
    assert size(have["XCR2"], ("W", "L")) == {"W": size(top["XCS2"], ("CW",))["CW"],
                                              "L": size(top["XCS2"], ("CL",))["CL"]}
