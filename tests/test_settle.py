"""ota1_settle: model/ota1_settle.py's measurement on waveforms with known answers, the clocked
deck's .control code on a stand-in (tests/cases/settle_loop.cir), and the two decks' circuits.

The waveforms are the stand-in's: clock k starts at 0.5 us + k*500 ns, P2E crosses VDDL/2 at 256 ns
(rising) and 481 ns (falling) into it, D turns in clock 5, so clocks 4 (D = 1) and 5 (D = 0) are
measured. W steps by a1 with tau1 in clock 4 and dips by b0, recovering with tau0, in clock 5; the
filter's current into X1 (it, plus ik*(exp(-t/tauf) - exp(-t/taur)) from clock 4's P2E rise) shows
in V1 = W - Q_F/C_int1 and in XF - X1 = R_F*i. A wrong sign, a factor of 2, a wrong edge or clock, a
wrong pick of the worst, or a failed check must show as a wrong figure or as an error.
"""
import math
import re

import numpy as np
import pytest

from conftest import CASES, ROOT, edit, instances, joined_lines, run_control
from model import design, spice
from model import ota1_settle as settle

STAND_IN = (CASES / "settle_loop.cir").read_text()
PARAMS = dict(a1=0.48, tau1=8e-9, b0=20e-3, tau0=6e-9, sw=20e3, c1=60e-3, c0=40e-3, e0=5e-3,
              x2off=2e-3, it=2e-6, ik=1.5e-6, tauf=100e-9, taur=5e-9, rf=19.9e3, cint=3.2e-12)
TR1, TR0 = 2.756e-6, 3.256e-6
TURN = 5
BAND = 1e-4 * 0.48


def gauss(t, at, a):
    return a * np.exp(-((t - at) / 10e-9) ** 2)


def waves(dt=0.2e-9, **values):
    """The stand-in's waveforms, computed here, from 2.3 us (the deck's window) to 3.6 us."""
    p = dict(PARAMS, **values)
    t = np.arange(2.3e-6, 3.6e-6, dt)
    x1r = np.maximum(t - TR1, 0)
    x0r = np.maximum(t - TR0, 0)
    on1 = (t >= TR1).astype(float)
    w = (1.5 + p["sw"] * t + p["a1"] * (1 - np.exp(-x1r / p["tau1"]))
         - p["b0"] * np.exp(-x0r / p["tau0"]) * (t >= TR0))
    qf = p["it"] * t + p["ik"] * on1 * (p["tauf"] * (1 - np.exp(-x1r / p["tauf"]))
                                        - p["taur"] * (1 - np.exp(-x1r / p["taur"])))
    i_f = p["it"] + p["ik"] * on1 * (np.exp(-x1r / p["tauf"]) - np.exp(-x1r / p["taur"]))
    x1 = (0.402 - gauss(t, TR1 + 30e-9, p["c1"]) - gauss(t, TR0 + 30e-9, p["c0"])
          + gauss(t, TR0 + 120e-9, p["e0"]) - gauss(t, 2.4e-6, 0.2) + gauss(t, 3.57e-6, 0.2))
    # P2E: 0 .. 2.5 V with 2 ns edges, rising from 1.255 us + k*500 ns, 223 ns high
    ph = np.mod(t - 1.255e-6, 500e-9)
    p2e = 2.5 * np.clip(np.minimum(ph / 2e-9, (227e-9 - ph) / 2e-9), 0, 1)
    return {"t": t, "v1": w - qf / p["cint"], "x1": x1, "xf": x1 + p["rf"] * i_f,
            "x2": np.full_like(t, 0.4 + p["x2off"]), "vcm": np.full_like(t, 0.4),
            "vref": np.full_like(t, 1.2), "p2e": p2e, "vddl": np.full_like(t, 2.5)}


def measure(w, r_f=PARAMS["rf"], c=PARAMS["cint"], turn=TURN):
    return settle.measure(w, turn, design.T_CLK_START, design.T_CLK, r_f, c)


# ---- known answers ------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["d1_slower", "d0_slower"])
def test_known_settling_and_worst(order):
    # an error a*exp(-t/tau) leaves the band (1e-4 of the 0.48 V step) at tau*ln(a/band)
    if order == "d1_slower":
        values = dict(tau1=8e-9, tau0=6e-9, c1=60e-3, c0=40e-3)
        d1, d0, x1_min = 8 * math.log(1e4), 6 * math.log(20e-3 / BAND), 0.402 - 0.060
    else:
        values = dict(tau1=5e-9, tau0=12e-9, c1=40e-3, c0=70e-3)
        d1, d0, x1_min = 5 * math.log(1e4), 12 * math.log(20e-3 / BAND), 0.402 - 0.070
    # the hand figures: 73.68 ns and 36.19 ns, then 46.05 ns and 72.39 ns
    assert (d1, d0) == pytest.approx((73.68, 36.19) if order == "d1_slower" else (46.05, 72.39),
                                     abs=0.01)
    f = measure(waves(**values))
    assert f["t_settle_d1_ns"] == pytest.approx(d1, abs=0.05)
    assert f["t_settle_d0_ns"] == pytest.approx(d0, abs=0.05)
    assert f["t_settle_ns"] == pytest.approx(max(d1, d0), abs=0.05)
    assert f["step_v"] == pytest.approx(0.48, abs=1e-5)
    # X1: the deeper dip of the two clocks; the dip at 2.4 us and the bump at 3.57 us lie outside
    assert f["x1_min_v"] == pytest.approx(x1_min, abs=2e-5)
    assert f["x1_max_v"] == pytest.approx(0.407, abs=2e-5)
    assert f["x1_dev_mv"] == pytest.approx((0.4 - x1_min) * 1e3, abs=0.02)


def test_filter_share_is_taken_out():
    # V1's own step is short of W's by the filter's extra charge, (ik/C)*(tauf - taur) at the
    # P2E rise of the end line's extrapolation; W's step and the settle time stay the known ones
    f = measure(waves())
    p = PARAMS
    tm = TR1 + 481e-9 - 256e-9 - 5e-9 - 15e-9
    x = tm - TR1
    n = p["ik"] * (p["tauf"] * (1 - math.exp(-x / p["tauf"])) - p["taur"] * (1 - math.exp(-x / p["taur"])))
    dn = p["ik"] * (math.exp(-x / p["tauf"]) - math.exp(-x / p["taur"]))
    share = (n + dn * (TR1 - tm)) / p["cint"]
    assert share == pytest.approx(0.0261, abs=2e-4)
    assert f["filter_share_v"] == pytest.approx(share, rel=0.01)
    assert f["v1_step_v"] == pytest.approx(0.48 - share, rel=1e-3)
    assert f["t_settle_d1_ns"] == pytest.approx(8 * math.log(1e4), abs=0.05)


def test_uneven_time_steps_give_the_same_figures():
    w = waves()
    keep = np.ones(len(w["t"]), bool)
    keep[1::3] = False          # 0.2 and 0.4 ns steps in turn
    f = measure({k: v[keep] for k, v in w.items()})
    assert f["t_settle_d1_ns"] == pytest.approx(8 * math.log(1e4), abs=0.1)
    assert f["t_settle_d0_ns"] == pytest.approx(6 * math.log(20e-3 / BAND), abs=0.1)


# ---- the filter's correction: without it (V1 alone, as before the filter was measured) the step
# ---- falls short of DAC1's charge, as it did in the circuit; with its sign swapped, or R_F wrong, it fails
@pytest.mark.parametrize("how", ["none", "swapped", "half_r"])
def test_filter_correction_wrong_fails(how):
    w = waves()
    if how == "none":
        w["xf"] = w["x1"].copy()
        with pytest.raises(settle.MeasureError, match="DAC1's charge"):
            measure(w)
    elif how == "swapped":
        w["xf"], w["x1"] = w["x1"], w["xf"]
        with pytest.raises(settle.MeasureError):
            measure(w)
    else:
        # R_F taken at half its value: twice the filter's charge taken out
        with pytest.raises(settle.MeasureError, match="replica"):
            measure(w, r_f=PARAMS["rf"] / 2)


# ---- failed checks ---------------------------------------------------------------------------
@pytest.mark.parametrize("a1", [0.24, -0.48])      # half the charge, or the wrong sign
def test_wrong_step_fails(a1):
    with pytest.raises(settle.MeasureError, match="D = 1 clock 4 .*DAC1's charge"):
        measure(waves(a1=a1))


def test_step_on_the_zero_clock_fails():
    # the dip of clock 5 never recovers: W steps by -20 mV there
    with pytest.raises(settle.MeasureError, match="D = 0 clock 5"):
        measure(waves(tau0=1.0))


def test_ota_out_of_range_fails():
    with pytest.raises(settle.MeasureError, match="not in its range"):
        measure(waves(x2off=20e-3))


def test_still_moving_at_the_end_fails():
    # a 30 ns tail: the step is within 5 %, but W still curves in the last 30 ns of phase 2
    with pytest.raises(settle.MeasureError, match="still moving"):
        measure(waves(tau1=30e-9))


def test_missing_phase_edges_fail():
    w = waves()
    w["p2e"] = np.zeros_like(w["t"])
    with pytest.raises(settle.MeasureError, match="no P2E edges in clock 4"):
        measure(w)


def test_wrong_turn_clock_fails():
    # one clock late: the window holds no clock 6
    with pytest.raises(settle.MeasureError):
        measure(waves(), turn=TURN + 1)


@pytest.mark.parametrize("r_f, c", [(PARAMS["rf"] * 1.2, PARAMS["cint"]),
                                    (PARAMS["rf"], PARAMS["cint"] * 0.8)])
def test_replica_off_its_value_fails(r_f, c):
    with pytest.raises(settle.MeasureError, match="replica"):
        measure(waves(), r_f=r_f, c=c)


# ---- the waveform file ---------------------------------------------------------------------
def write_waves(path, w):
    names = settle.COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{w[n][i]:.10e}" for n in names) for i in range(len(w["t"]))]
    path.write_text("\n".join(lines) + "\n")


def test_file_round_trip(tmp_path):
    write_waves(tmp_path / "settle.txt", waves())
    f = measure(settle.read_waves(tmp_path / "settle.txt"))
    assert f["t_settle_d1_ns"] == pytest.approx(8 * math.log(1e4), abs=0.05)


def test_garbled_file_fails():
    with pytest.raises(settle.MeasureError, match="garbled"):
        settle.read_waves(CASES / "settle_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(settle.MeasureError, match="no waveform file"):
        settle.read_waves(tmp_path / "settle.txt")


def test_wrong_columns_fail(tmp_path):
    text = (CASES / "settle_garbled.txt").read_text().splitlines()
    (tmp_path / "a.txt").write_text("\n".join([text[0].replace("xf", "x3")] + text[1:2]) + "\n")
    with pytest.raises(settle.MeasureError, match="columns"):
        settle.read_waves(tmp_path / "a.txt")


def test_time_not_increasing_fails(tmp_path):
    w = waves()
    w["t"] = w["t"].copy()
    w["t"][500] = w["t"][499]
    write_waves(tmp_path / "settle.txt", w)
    with pytest.raises(settle.MeasureError, match="not increasing"):
        settle.read_waves(tmp_path / "settle.txt")


# ---- the clocked deck's .control code on the stand-in -----------------------------------------
def test_deck_control_finds_the_turn_and_writes_the_clocks(tmp_path):
    r = run_control("ota1_settle", STAND_IN, tmp_path)
    assert r.rc == 0 and r.errors == []
    assert [l for l in (r.out + r.err).splitlines() if re.match(r"\s*(Error|Warning)\b", l)] == []
    turn, r_f, c_pf = spice.need(r.figures, "turn_clock", "rf_ohm", "cint1_pf")
    assert (turn, r_f, c_pf) == (5, pytest.approx(19.9e3, rel=1e-6), pytest.approx(3.2, rel=1e-4))
    w = settle.read_waves(tmp_path / "settle.txt")
    assert w["t"][0] == pytest.approx(2.3e-6, abs=1e-9)
    f = measure(w, r_f=r_f, c=c_pf * 1e-12, turn=int(turn))
    assert f["t_settle_d1_ns"] == pytest.approx(8 * math.log(1e4), abs=0.1)
    assert f["t_settle_d0_ns"] == pytest.approx(6 * math.log(20e-3 / BAND), abs=0.1)
    assert f["step_v"] == pytest.approx(0.48, abs=1e-4)


def test_deck_control_passes_over_a_turn_in_the_settling_clocks(tmp_path):
    # the stand-in's only turn is in clock 5: with 4 settling clocks after clock 3 it is passed over
    r = run_control("ota1_settle", edit(STAND_IN, ".csparam tck0=0.5u tclk=500n trst=1.5u nclk=12 settle=0",
                                        ".csparam tck0=0.5u tclk=500n trst=1.5u nclk=12 settle=4"), tmp_path)
    assert any("did not turn" in e for e in r.errors)
    assert "turn_clock" not in r.figures


def test_deck_control_loop_that_never_turns_fails(tmp_path):
    r = run_control("ota1_settle", edit(STAND_IN, "VD d 0 PWL(0 0 2.6u 0 2.602u 2.5 3.1u 2.5 3.102u 0)",
                                        "VD d 0 PWL(0 0 2.6u 0 2.602u 2.5)"), tmp_path)
    assert any("did not turn" in e for e in r.errors)
    assert "turn_clock" not in r.figures
    assert not (tmp_path / "settle.txt").exists()


# ---- the decks: erita_top, and the same circuit in the power-up and the clocked deck ---------
def elements(path):
    """{NAME: nodes} of a deck's element lines (up to the .control section)."""
    text = path.read_text()
    text = text[:re.search(r"^\.control", text, re.M | re.I).start()]
    out = {}
    for l in joined_lines(text):
        if not re.match(r"[A-Za-z]", l) or l.startswith("."):
            continue
        tok = l.lower().split()
        name = tok[0]
        n = {"x": None, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2}[name[0]]
        if n is None:
            nodes = [t for t in tok[1:] if "=" not in t]
            out[name] = nodes                       # the pins and the subcircuit
        else:
            out[name] = tok[1:1 + n]
    return out


def test_powerup_and_clocked_decks_are_one_circuit():
    up = elements(settle.POWERUP)
    clocked = elements(settle.CLOCKED)
    assert up == clocked
    assert up["xdut"][-1] == "erita_top"
    # the same devices and sizes: only the sources' values differ
    def device_lines(path):
        return sorted(l.lower() for l in joined_lines(path.read_text()) if re.match(r"[XxRrCc]\w*\s", l))
    assert device_lines(settle.POWERUP) == device_lines(settle.CLOCKED)


def test_decks_run_the_top_and_the_start():
    up = settle.POWERUP.read_text()
    clocked = settle.CLOCKED.read_text()
    for text in (up, clocked):
        assert re.search(r"^\.include \$ROOT/spice/erita_top\.spice$", text, re.M)
    assert [n for n in elements(settle.CLOCKED) if n.startswith("x")] == ["xdut", "xln", "xlp", "xrfr", "xcir"]
    assert re.search(r"^\.include state\.inc$", clocked, re.M)
    assert re.search(r"^\.tran \S+ \S+ 0 \S+ uic$", up, re.M) and "wrnodev powerup.ic" in up
    # CLK from T_CLK_START, RST's fall at T_RST, as model/design.py and the .csparam line say
    assert "VCLK clks 0 PULSE(0 {vddd} 0.5u 5n 5n 245n 500n)" in clocked
    assert "VRST rsts 0 PWL(0 {vddd} 1.5u {vddd} 1.505u 0)" in clocked
    assert (design.T_CLK_START, design.T_RST, design.T_CLK) == (0.5e-6, 1.5e-6, 500e-9)
    assert ".csparam tck0=0.5u tclk=500n trst=1.5u nclk=40" in clocked
    # the replicas have the filter's rppd and C_int1 as erita_top has them
    top = instances((ROOT / "spice" / "erita_top.spice").read_text())
    have = instances(clocked)
    assert have["XRFR"][4:] == top["XRF"][4:]
    assert have["XCIR"][3:] == top["XCI1"][3:]


def test_nominal_replica_values():
    # rppd 260 ohm/sq over (0.5 + 0.006) um plus 35 ohm um at each end; cmim 1.5 fF/um2 + 0.04 fF/um
    assert settle.R_F_NOM == pytest.approx(19.92e3, rel=1e-3)
    assert settle.C_INT1_NOM == pytest.approx(3.2055e-12, rel=1e-3)
