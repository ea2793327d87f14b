"""dac_tran: DAC1's charge from node voltages (R-15), the power-up deck (R-5), and the command
bench's pick of the worse temperature and its drift figure.

The .control code runs verbatim on the stand-in tests/cases/dac_loop.cir (clock 3 is the '1'
clock); model/dac_tran.py's arithmetic on the logs tests/cases/dac_tran_*.log.
"""
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, edit, run_control
from conftest import instances
from model import dac_tran, design, spice

DAC = (CASES / "dac_loop.cir").read_text()
STEP_LINE = ".param qv1={q1} vrf=13.3m"
DECK = (ROOT / "benches" / "dac_tran.sp").read_text()


def dac(qv1="{q1}", vrf="13.3m"):
    return edit(DAC, STEP_LINE, f".param qv1={qv1} vrf={vrf}")


def errors_of(r):
    return [l for l in (r.out + r.err).splitlines() if re.match(r"\s*(Error|Warning)\b", l)]


# ---- the charge from node voltages ----------------------------------------------------------
# the stand-in's C_int1 by hand: (1 pF - 0.04 fF/um 104 um)/640 um2 = 1.556 fF/um2;
# 1.556 fF/um2 x 2132 um2 + 0.04 fF/um x 186.6 um = 3.324856 pF
CINT = 3.324856e-12


def test_charge_comes_from_v1_not_from_the_ammeter(tmp_path):
    # the ammeter says 1.61 pC, V1's step 1.602 pC (0.5 % less, inside the 1 % cross-check):
    # q_pc is V1's, so q_err_pct is 0 against C_ref (VREF + X1) = 1 pF x 1.602 V
    r = run_control("dac_tran", dac(qv1="1.602p"), tmp_path)
    assert r.rc == 0 and errors_of(r) == [] and r.errors == []
    f = r.figures
    assert f["cint1_pf"] == pytest.approx(CINT * 1e12, rel=1e-6)
    # the cell's path: C_int1 x 0.2 V/us into X1, 13.3 mV across 20.00 kohm
    assert f["i_cell_ua"] == pytest.approx(CINT * 0.2e6 * 1e6, rel=1e-4)
    assert f["r_cell_kohm"] == pytest.approx(13.3e-3 / (CINT * 0.2e6) / 1e3, rel=1e-4)
    assert f["q_pc"] == pytest.approx(1.602, rel=1e-5)
    assert f["q_integ_pc"] == pytest.approx(1.61, rel=1e-5)
    assert f["q_err_pct"] == pytest.approx(0.0, abs=2e-3)
    assert f["q_err_integ_pct"] == pytest.approx(100 * (1.61 - 1.602) / 1.602, abs=2e-3)


@pytest.mark.parametrize("qv1, err", [("1.61p", 0.4994), ("1.5940p", -0.4994)])
def test_charge_known_answer_both_signs_of_the_error(tmp_path, qv1, err):
    r = run_control("dac_tran", dac(qv1=qv1), tmp_path)
    assert r.errors == []
    assert r.figures["q_err_pct"] == pytest.approx(err, abs=2e-3)


@pytest.mark.parametrize("vrf", ["26.6m", "6.65m"])
def test_cell_path_scale_drops_out(tmp_path, vrf):
    # twice or half the voltage across XRF for the same current into X1: the phase-1 stretch
    # scales it, so the charge is unchanged
    r = run_control("dac_tran", dac(vrf=vrf), tmp_path)
    assert r.errors == []
    assert r.figures["q_pc"] == pytest.approx(1.61, rel=1e-5)


@pytest.mark.parametrize("qv1", ["3.22p", "0.805p", "-1.61p"])
def test_charge_twice_half_or_of_the_wrong_sign_fails(tmp_path, qv1):
    r = run_control("dac_tran", dac(qv1=qv1), tmp_path)
    assert r.rc == 0 and errors_of(r) == []
    assert "q_pc" not in r.figures and "q_err_pct" not in r.figures
    assert any("differ by more than 1 %" in e for e in r.errors)


@pytest.mark.parametrize("vrf", ["0", "-13.3m"])
def test_no_current_into_x1_in_phase_1_fails(tmp_path, vrf):
    r = run_control("dac_tran", dac(vrf=vrf), tmp_path)
    assert r.rc == 0 and errors_of(r) == []
    assert "q_err_pct" not in r.figures
    assert any("no charge from the cell's path" in e for e in r.errors)


def test_power_up_branch_writes_the_state(tmp_path):
    """powerup=1: a 16 us run from zero (uic) that writes every node voltage."""
    circuit = edit(DAC, ".csparam powerup=0", ".csparam powerup=1")
    r = run_control("dac_tran", circuit, tmp_path)
    assert r.rc == 0 and errors_of(r) == [] and r.errors == []
    assert r.figures["powerup_points"] > 100
    assert "q_err_pct" not in r.figures
    ic = (tmp_path / "powerup.ic").read_text()
    assert re.search(r"^\.ic v\(x1\) = 0\.402", ic, re.M | re.I)
    assert re.search(r"^\.ic v\(v1\) = ", ic, re.M | re.I)


# ---- the deck: one circuit for both runs ------------------------------------------------------
def test_power_up_deck_is_the_same_circuit():
    pu = dac_tran.powerup_deck(DECK)
    a, b = DECK.splitlines(), pu.splitlines()
    assert len(a) == len(b)
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert diff == [(".param powerup=0 tck0=0.5u trst=1.5u", ".param powerup=1 tck0=0.5u trst=1.5u")]
    # the sources alone differ between the modes: every X line lies outside the .if block
    lines = DECK[:DECK.index(".control")].splitlines()
    i0, i1, i2 = (lines.index(w) for w in (".if (powerup == 1)", ".else", ".endif"))
    assert i0 < i1 < i2
    inside = [l for l in lines[i0:i2] if l[:1].upper() not in ("*", "V", ".")]
    assert inside == []
    # in the power-up every source starts at 0 V, RST ends high and CLK stays low
    up = {l.split()[0]: l for l in lines[i0 + 1:i1] if l.startswith("V")}
    assert set(up) == {"VDDS", "VDDDS", "VREFS", "VCLK", "VRST", "VPAD"}
    assert all(re.search(r"PWL\(0 0 2u \S+\)$", l) for n, l in up.items() if n != "VCLK")
    assert up["VCLK"].split()[3:] == ["0"]


def test_deck_times_are_the_designs():
    dac_tran.check_times(DECK)
    assert design.T_CLK_START == pytest.approx(0.5e-6) and design.T_RST == pytest.approx(1.5e-6)
    with pytest.raises(spice.SimError):
        dac_tran.check_times(DECK.replace("trst=1.5u", "trst=8.9u"))
    with pytest.raises(spice.SimError):
        dac_tran.powerup_deck(DECK.replace(".param powerup=0", ".param powerup=1"))


def test_xci1_size_is_the_tops():
    """The .control code's C_int1 geometry is XCI1's."""
    assert instances(DECK)["XCI1"][3:] == ["CAP_CMIM", "W=40U", "L=53.3U"]
    assert "carea*40*53.3 + 0.04e-15*2*(40 + 53.3)" in DECK


def test_ceiling():
    assert ".tran 0.25n 30u 0 0.25n" in dac_tran.with_ceiling(DECK, 0.25)
    assert dac_tran.with_ceiling(DECK, 0.5) == DECK
    for bad in (1.0, 0.0, -0.5):
        with pytest.raises(ValueError):
            dac_tran.with_ceiling(DECK, bad)
    with pytest.raises(spice.SimError):
        dac_tran.with_ceiling(DECK.replace(".tran 0.5n 30u 0 0.5n", ".tran 1n 30u 0 1n"), 0.25)
    assert dac_tran.ceiling_from({}) == 0.5
    assert dac_tran.ceiling_from({"SIGNOFF_CEILING_NS": "0.25"}) == 0.25
    for bad in ("1", "abc", "0"):
        with pytest.raises(ValueError):
            dac_tran.ceiling_from({"SIGNOFF_CEILING_NS": bad})


# ---- the worse temperature and the drift --------------------------------------------------
def figs(name):
    return spice.figures((CASES / f"dac_tran_{name}.log").read_text())


def test_worse_rules_both_orders():
    assert dac_tran.worse("size", 0.12, -0.2) == -0.2
    assert dac_tran.worse("size", -0.2, 0.12) == -0.2
    assert dac_tran.worse("min", 54.0, 44.0) == 44.0
    assert dac_tran.worse("min", 44.0, 54.0) == 44.0
    assert dac_tran.worse("max", 12.0, 16.0) == 16.0
    assert dac_tran.worse("max", 16.0, 12.0) == 16.0
    with pytest.raises(ValueError):
        dac_tran.worse("size", 0.1, float("nan"))
    with pytest.raises(ValueError):
        dac_tran.worse("mean", 0.1, 0.2)


def test_combine_known_answer():
    out = dict(dac_tran.combine({"m40": figs("m40"), "125": figs("125")}))
    # -40 C: q 0.12 %, idle -0.2 fC, C_s2 -0.3 %, fall 54 ns, 12 ppm; 125 C: 0.08, 0.15, 0.5, 44, 16
    assert out["q_err_pct"] == pytest.approx(0.12)
    assert out["q_idle_fc"] == pytest.approx(-0.2)
    assert out["q2_err_pct"] == pytest.approx(0.5)
    assert out["tp_fall_ns"] == pytest.approx(44.0)
    assert out["settle_ppm"] == pytest.approx(16.0)
    assert out["q_drift_pct"] == pytest.approx(0.08 - 0.12)
    assert out["q_err_pct_m40"] == pytest.approx(0.12) and out["q_err_pct_125"] == pytest.approx(0.08)
    assert out["turn_clock_125"] == 16
    # the other way round: the same worst values, the drift's sign turns
    back = dict(dac_tran.combine({"m40": figs("125"), "125": figs("m40")}))
    for name in dac_tran.WORST:
        assert back[name] == pytest.approx(out[name])
    assert back["q_drift_pct"] == pytest.approx(0.04)


@pytest.mark.parametrize("bad", ["garbled", "no_settle"])
def test_combine_garbled_or_missing_figure_fails(bad):
    with pytest.raises(spice.SimError):
        dac_tran.combine({"m40": figs("m40"), "125": figs(bad)})
    with pytest.raises(spice.SimError):
        dac_tran.combine({"m40": figs(bad), "125": figs("125")})


def test_combine_needs_both_temperatures():
    with pytest.raises(ValueError):
        dac_tran.combine({"m40": figs("m40")})


def test_command_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, "-m", "model.dac_tran"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert p.stdout.startswith("error:") and "q_err_pct" not in p.stdout


def test_temps_include_the_corners_own():
    assert dac_tran.temps_for(25.0) == [(-40.0, "m40"), (25.0, "25"), (125.0, "125")]
    assert dac_tran.temps_for(-40.0) == [(-40.0, "m40"), (125.0, "125")]
    assert dac_tran.temps_for(125.0) == [(-40.0, "m40"), (125.0, "125")]


def test_combine_worst_over_three_temperatures():
    base = {"q_idle_fc": 0.001, "q2_err_pct": 0.1, "tp_fall_ns": 40.0, "settle_ppm": 10.0}
    more = {k: 1.0 for k in dac_tran.MORE}
    per = {"m40": {**base, **more, "q_err_pct": 0.10},
           "25": {**base, **more, "q_err_pct": -0.13, "tp_fall_ns": 30.0},
           "125": {**base, **more, "q_err_pct": 0.12}}
    temps = dac_tran.temps_for(25.0)
    out = dict(dac_tran.combine(per, temps))
    assert out["q_err_pct"] == pytest.approx(-0.13)
    assert out["tp_fall_ns"] == pytest.approx(30.0)
    assert out["q_drift_pct"] == pytest.approx(0.02)          # 125 C less -40 C, not 25 C
    with pytest.raises(ValueError):
        dac_tran.combine({k: per[k] for k in ("m40", "125")}, temps)
