"""The after-RST figures of model/after_reset.py on waveforms with known answers."""
import numpy as np
import pytest

from model import after_reset as ar
from model import spice

T_CLK = 500e-9
T_RST = 1.5e-6


def wave(levels, t_rst=T_RST, t_clk=T_CLK, pts=50, lead=4, ripple=1e-3):
    """A waveform holding levels[k] over clock k after RST, with `lead` clocks before RST at
    levels[0]; every clock has a small ripple (+-1 mV by default)."""
    n = (lead + len(levels)) * pts + 1
    t = t_rst - lead * t_clk + np.arange(n) * (t_clk / pts)
    y = np.empty(n)
    for i, ti in enumerate(t):
        k = int(np.floor((ti - t_rst) / t_clk + 1e-9))
        y[i] = levels[min(max(k, 0), len(levels) - 1)] + ripple * np.sin(2 * np.pi * i / pts)
    return t, y


def test_settle_clock_known_answer():
    # clocks 0-4 outside (wound up), 5 on inside the steady range 1.0..1.5
    lo = np.array([0.2, 0.4, 0.6, 0.8, 0.9] + [1.0] * 20)
    hi = np.array([0.3, 0.5, 0.7, 0.9, 2.0] + [1.5] * 20)
    assert ar.settle_clock(lo, hi, first_counted=8) == 5
    # 10 mV outside the range is within a 20 mV tolerance, 30 mV is not
    lo2 = lo.copy(); lo2[:5] = 0.99
    hi2 = hi.copy(); hi2[:5] = 1.51
    assert ar.settle_clock(lo2, hi2, first_counted=8) == 0
    lo2[3] = 0.97
    assert ar.settle_clock(lo2, hi2, first_counted=8) == 4


def test_settle_clock_both_sides():
    lo = np.array([1.0] * 10)
    hi = np.array([1.5] * 10)
    above = hi.copy(); above[2] = 1.6
    below = lo.copy(); below[2] = 0.9
    assert ar.settle_clock(lo, above, 4) == 3
    assert ar.settle_clock(below, hi, 4) == 3


def test_figures_known_answer():
    clocks = 12
    v1_lv = [0.4, 1.2, 0.9, 1.1] + [1.0, 1.3] * 4
    v2_lv = [0.4, 0.8, 1.1, 1.2] + [1.1, 1.4] * 4
    x1_lv = [0.40] * 3 + [0.45] + [0.40] * 8
    vcm_lv = [0.400] * 6 + [0.403] + [0.400] * 5
    t, v1 = wave(v1_lv)
    _, v2 = wave(v2_lv)
    _, x1 = wave(x1_lv)
    _, vcm = wave(vcm_lv, ripple=0.0)
    f = ar.figures(t, x1, vcm, v1, v2, T_RST, T_CLK, first_counted=4, clocks=clocks)
    assert f["x1_max_v"] == pytest.approx(0.451, abs=2e-4)
    assert f["x1_min_v"] == pytest.approx(0.399, abs=2e-4)
    # V1's clocks 0 (0.4 V) and 2 (0.9 V) lie outside 1.0..1.3 widened by 20 mV; V2's last
    # outside its 1.1..1.4 is clock 1 (0.8 V): V1 sets the figure, 3
    assert f["settle_clocks"] == 3
    assert f["vcm_dev_mv"] == pytest.approx(3.0, abs=0.05)
    assert f["v1_min_v"] == pytest.approx(0.399, abs=2e-4)


def test_settling_past_the_counted_clocks_reads_past_them():
    # V1 climbs 0.1 V a clock until clock 7; counting starts at clock 4: the range comes from the
    # later half of the counted clocks (8-15), so the figure is 7, not capped at 4
    v1_lv = [0.5 + 0.1 * k for k in range(7)] + [1.2, 1.4] * 5 + [1.2]
    t, v1 = wave(v1_lv)
    _, flat = wave([1.2] * len(v1_lv))
    _, x1 = wave([0.4] * len(v1_lv), ripple=0.0)
    f = ar.figures(t, x1, x1, v1, flat, T_RST, T_CLK, first_counted=4, clocks=len(v1_lv))
    assert f["settle_clocks"] == 7
    # V2 winding up instead sets the figure in the same way
    g = ar.figures(t, x1, x1, flat, v1, T_RST, T_CLK, first_counted=4, clocks=len(v1_lv))
    assert g["settle_clocks"] == 7


def test_after_fall_window_known_answer():
    # V2 above 2.4 V in clocks 0-1, V1 below 0.5 V in clock 0: settled from clock 2
    t, v1 = wave([0.3, 0.9, 1.0, 1.2] + [1.0] * 4)
    _, v2 = wave([2.6, 2.5, 1.3, 1.2] + [1.2] * 4)
    _, x1 = wave([0.45, 0.4] + [0.4] * 6, ripple=0.0)
    f = ar.after_fall(t, x1, x1, v1, v2, T_RST, T_CLK, 8)
    assert f["settle_clocks"] == 2
    assert f["x1_max_v"] == pytest.approx(0.45)
    g = ar.after_fall(t, x1, x1, v2, v1, T_RST, T_CLK, 8)
    assert g["settle_clocks"] == 2
    with pytest.raises(ValueError):
        ar.settle_in_window([1.0], [1.0], 2.4, 0.5)


def test_read_run(tmp_path):
    t = np.linspace(0, 1e-6, 5)
    rows = "\n".join(f"{a:.6e} {0.4:.3f} {a:.6e} {0.39:.3f}" for a in t)
    (tmp_path / "x1.txt").write_text(rows + "\n")
    (tmp_path / "v12.txt").write_text("\n".join(f"{a:.6e} 1.0 {a:.6e} 1.2" for a in t) + "\n")
    tt, x1, vcm, v1, v2 = ar.read_run(tmp_path)
    assert np.allclose(tt, t) and x1[0] == pytest.approx(0.4) and vcm[0] == pytest.approx(0.39)
    assert v1[0] == pytest.approx(1.0) and v2[0] == pytest.approx(1.2)
    # two columns, a time base of its own, or a missing file fail
    (tmp_path / "v12.txt").write_text("\n".join(f"{a:.6e} 1.0" for a in t) + "\n")
    with pytest.raises(spice.SimError):
        ar.read_run(tmp_path)
    (tmp_path / "v12.txt").write_text("\n".join(f"{a * 1.1:.6e} 1.0 {a * 1.1:.6e} 1.2" for a in t) + "\n")
    with pytest.raises(spice.SimError):
        ar.read_run(tmp_path)
    (tmp_path / "v12.txt").unlink()
    with pytest.raises(OSError):
        ar.read_run(tmp_path)


def test_vcm_deviation_sign():
    # a fall of VCM counts as much as a rise
    t, v = wave([0.4] * 6 + [0.396] + [0.4] * 5, ripple=0.0)
    f = ar.figures(t, v, v, v + 0.8, v + 0.8, T_RST, T_CLK, first_counted=2, clocks=12)
    assert f["vcm_dev_mv"] == pytest.approx(4.0, abs=0.05)


def test_missing_or_garbled_input_fails():
    t, y = wave([1.0] * 6)
    with pytest.raises(ValueError):
        ar.per_clock(t, y, T_RST, T_CLK, 8)           # ends before the clocks asked for
    bad = y.copy(); bad[10] = np.nan
    with pytest.raises(ValueError):
        ar.per_clock(t, bad, T_RST, T_CLK, 4)
    with pytest.raises(ValueError):
        ar.per_clock(t[::-1], y, T_RST, T_CLK, 4)
    with pytest.raises(ValueError):
        ar.settle_clock(np.ones(4), np.ones(4), first_counted=4)
    # no VCM sample before RST's fall
    m = t >= T_RST
    with pytest.raises(ValueError):
        ar.figures(t[m], y[m], y[m], y[m], y[m], T_RST, T_CLK, first_counted=1, clocks=5)


# ---- the loop model after RST (model/loop.py) -------------------------------------------------
from model import design, loop


def test_loop_settle_clock_known_answer():
    v1 = np.array([0.4, 0.8, 1.0, 1.5, 1.0, 1.2, 1.0, 1.2, 1.0, 1.2])
    v2 = np.array([1.2] * 10)
    assert loop.settle_clock(v1, v2, steady_from=4, tol=0.02) == 4
    # V2 out later than V1: V2 sets it, in either argument order
    v2b = v2.copy(); v2b[6] = 1.5
    assert loop.settle_clock(v1, v2b, 8, 0.02) == 7
    assert loop.settle_clock(v2b, v1, 8, 0.02) == 7
    with pytest.raises(ValueError):
        loop.settle_clock(v1, v2, steady_from=10, tol=0.02)


def test_preset_starts_at_vcm_and_adds_its_charge():
    # mu = 0: clock 0 decides 0 and V1 gains only C_p1 (VREF + VCM)/C_int1
    _, v1, v2 = loop.run(0.0, 1, preset=(2e-12, 0.0))
    assert v1[0] == pytest.approx(design.VCM + 2e-12 * (design.VREF + design.VCM) / design.C_INT1)
    # a preset into X2 raises V2 by C_p2 (VREF + VCM)/C_int2 over the run without it
    _, _, a = loop.run(0.3, 1, preset=(2e-12, 0.0))
    _, _, b = loop.run(0.3, 1, preset=(2e-12, 1e-12))
    assert b[0] - a[0] == pytest.approx(1e-12 * (design.VREF + design.VCM) / design.C_INT2)


def test_presets_settle_the_loop_where_none_does_not():
    with_presets, low = loop.reset_settling(design.C_PRE1, design.C_PRE2)
    without, low0 = loop.reset_settling(0.0, 0.0)
    assert with_presets <= design.SETTLE_CLOCKS < without
    assert low > 0.75 > low0


# ---- reset_cases: the worse of the two cases ---------------------------------------------------
from model import reset_cases


@pytest.mark.parametrize("order", [1, -1])
def test_reset_cases_worst_both_orders(order):
    a = {"x1_min_v": 0.30, "x1_max_v": 0.45, "settle_clocks": 1, "vcm_dev_mv": 2.0}
    b = {"x1_min_v": 0.33, "x1_max_v": 0.50, "settle_clocks": 3, "vcm_dev_mv": 1.0}
    cases = dict([("tm", a), ("gap", b)][::order])
    assert reset_cases.worst(cases) == {"x1_min_v": 0.30, "x1_max_v": 0.50, "settle_clocks": 3,
                                        "vcm_dev_mv": 2.0}
    with pytest.raises(ValueError):
        reset_cases.worst({})
