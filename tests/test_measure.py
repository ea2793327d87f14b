"""Measurement code of the command benches: known answers, worst picks, bad input."""
import numpy as np
import pytest

from model import bitstream, charge_balance, design, loop, modulator_temps, spice
from conftest import CASES


# ---- charge balance -----------------------------------------------------------
def test_density_known_answer():
    q = charge_balance.q_ref(0.96e-12, 1.2, 0.4)
    assert q == pytest.approx(1.536e-12)
    assert charge_balance.density(1.5e-6, q, 500e-9) == pytest.approx(0.48828, rel=1e-4)


def test_density_bad_input_fails():
    with pytest.raises(ValueError):
        charge_balance.density(1e-6, 0.0)
    with pytest.raises(ValueError):
        charge_balance.density(-1e-6, 1e-12)     # current out of X1: a swapped sign
    with pytest.raises(ValueError):
        charge_balance.q_ref(-1e-12)


def test_ptat_design_current():
    # architecture: R = 109 kohm gives about 1.5 uA at 25 C
    assert charge_balance.ptat_design_current(25.0, 109e3) == pytest.approx(1.50e-6, rel=0.01)
    ratio = charge_balance.ptat_design_current(125.0, 1.0) / charge_balance.ptat_design_current(-40.0, 1.0)
    assert ratio == pytest.approx(398.15 / 233.15)


# ---- bits from a waveform -----------------------------------------------------
def square(times, bits, v_high, edge=5e-9):
    """A BS waveform holding bits[k] around times[k]."""
    t, v = [0.0], [0.0]
    for tk, b in zip(times, bits):
        t += [tk - 100e-9, tk - 100e-9 + edge]
        v += [v[-1], b * v_high]
    t.append(times[-1] + 1e-6); v.append(v[-1])
    return np.array(t), np.array(v)


def test_bits_known_pattern():
    times = bitstream.sample_times()
    bits = (np.arange(times.size) % 3 == 0).astype(int)
    t, v = square(times, bits, 1.2)
    got = bitstream.bits_from_wave(t, v, 1.2, times)
    assert np.array_equal(got, bits)
    # the level matters: the same wave read as 2.4 V logic has no clean levels
    with pytest.raises(spice.SimError):
        bitstream.bits_from_wave(t, v, 2.4, times)


def test_sample_edges_are_the_falling_clock_edges():
    t = bitstream.sample_times()
    assert t.size == 256
    assert np.allclose(np.diff(t), 500e-9)
    # first counted clock: RST falls at 1.5 us on a rising edge, the next one is at 2.0 us, plus
    # the settling clocks
    assert t[0] == pytest.approx((4 + design.SETTLE_CLOCKS) * 500e-9 + 250e-9 + bitstream.SAMPLE_DELAY)


def test_mid_rail_sample_fails():
    times = bitstream.sample_times()
    t = np.array([0.0, times[-1] + 1e-6])
    v = np.array([0.6, 0.6])
    with pytest.raises(spice.SimError):
        bitstream.bits_from_wave(t, v, 1.2, times)


def test_short_wave_fails():
    times = bitstream.sample_times()
    with pytest.raises(spice.SimError):
        bitstream.bits_from_wave(np.array([0.0, 1e-6]), np.array([0.0, 0.0]), 1.2, times)


def test_density_from_file_case():
    dens, bits = bitstream.density_from_file(CASES / "bs_third.txt", 1.2)
    assert bits.sum() == 86
    assert dens == pytest.approx(1 / 3, abs=0.01)


def test_garbled_file_fails():
    with pytest.raises(spice.SimError):
        bitstream.density_from_file(CASES / "bs_garbled.txt", 1.2)
    with pytest.raises(OSError):
        bitstream.density_from_file(CASES / "no_such_file.txt", 1.2)


# ---- figures printed by ngspice ------------------------------------------------
def test_figures_parse_echo_print_and_meas():
    text = (CASES / "ngspice_figures.log").read_text()
    f = spice.figures(text)
    assert f["it_0"] == pytest.approx(1.19e-06)
    assert f["v(d)"] == pytest.approx(0.7311948)
    assert f["idd_ma"] == pytest.approx(0.5123)
    assert spice.need(f, "it_0") == [pytest.approx(1.19e-06)]
    with pytest.raises(spice.SimError):
        spice.need(f, "it_9")


@pytest.mark.parametrize("name", ["err_c", "idd_ma", "pm_deg", "x1_min_v", "it_1"])
def test_garbled_figure_fails(name):
    # 1.2.3 is not 1.2, 0.5123mA not 0.5123; a garbled line after a good one overrides it
    f = spice.figures((CASES / "ngspice_garbled.log").read_text())
    with pytest.raises(spice.SimError, match="garbled"):
        spice.need(f, name)


def test_figures_beside_garbled_ones_read():
    f = spice.figures((CASES / "ngspice_garbled.log").read_text())
    assert spice.need(f, "it_0", "ugf", "line_pct") == [pytest.approx(1.19e-6), pytest.approx(3.710799e5),
                                                        pytest.approx(1.2e-3)]


def test_error_lines_fail():
    with pytest.raises(spice.SimError):
        spice.check_log("Error: no such vector v(x)\n")
    with pytest.raises(spice.SimError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    with pytest.raises(spice.SimError):
        spice.check_log("all fine\n", rc=1)
    spice.check_log("Note: no compatibility mode selected!\n")


# a stand-in for ngspice that writes its note to standard error in the middle of a figure's line
_SPLIT_LINE = ("import sys; o, e = sys.stdout, sys.stderr; o.write('rr_13 = '); o.flush(); "
               "e.write('Note: Starting dynamic gmin stepping\\n'); e.flush(); o.write('118845\\n')")
_ERR_ONLY = "import sys; print('it_0 = 1e-6'); print('Error: no such vector v(x)', file=sys.stderr)"


def test_a_note_on_stderr_does_not_split_a_figure(tmp_path):
    text = spice.run("* deck", tmp_path, "split", timeout_s=30, cmd=("python3", "-c", _SPLIT_LINE))
    assert spice.figures(text)["rr_13"] == pytest.approx(118845)


def test_an_error_on_stderr_fails(tmp_path):
    with pytest.raises(spice.SimError):
        spice.run("* deck", tmp_path, "err", timeout_s=30, cmd=("python3", "-c", _ERR_ONLY))


def test_header_temperature_replaced_once():
    h = "* x\n.temp 25\n.param vdd=3.3\n"
    assert ".temp -40" in spice.header_at(h, -40)
    assert ".temp 25" not in spice.header_at(h, -40)
    with pytest.raises(spice.SimError):
        spice.header_at("* no temp\n", 25)
    with pytest.raises(spice.SimError):
        spice.header_at(".temp 1\n.temp 2\n", 25)


def test_not_run_by_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimError):
        spice.signoff_env()


# ---- modulator_temps figures ---------------------------------------------------
def test_rise_min_picks_the_smaller_step_in_both_orders():
    assert modulator_temps.rise_min([0.39, 0.50, 0.65]) == pytest.approx(0.11)
    assert modulator_temps.rise_min([0.30, 0.50, 0.55]) == pytest.approx(0.05)
    # a falling density gives a negative step, which the min keeps
    assert modulator_temps.rise_min([0.50, 0.45, 0.65]) == pytest.approx(-0.05)


def test_share_c_sign_and_scale():
    # model slope (0.65-0.39)/165 per C; transistor 0.004 above the model is +2.54 C
    s = modulator_temps.share_c(0.504, 0.500, 0.39, 0.65, -40.0, 125.0)
    assert s == pytest.approx(0.004 / (0.26 / 165.0))
    assert modulator_temps.share_c(0.496, 0.500, 0.39, 0.65, -40.0, 125.0) == pytest.approx(-s)
    with pytest.raises(ValueError):
        modulator_temps.share_c(0.5, 0.5, 0.65, 0.39, -40.0, 125.0)


# ---- the loop model --------------------------------------------------------------
@pytest.mark.parametrize("mu", [0.25, 0.5, 0.85])
def test_loop_density_tracks_mu(mu):
    bits, v1, v2 = loop.run(mu, clocks=3000)
    assert bits[500:].mean() == pytest.approx(mu, abs=0.002)


def test_loop_swings_inside_the_otas_window():
    # architecture: V1, V2 within 0.5 .. 2.4 V at 3.0 V over mu = 0.25 .. 0.85 (DR-1)
    for r in loop.swings():
        assert 0.5 < r["v1_min"] and r["v1_max"] < 2.4
        assert 0.5 < r["v2_min"] and r["v2_max"] < 2.4


def test_loop_bad_mu_fails():
    with pytest.raises(ValueError):
        loop.run(1.2)


# ---- the cell's state check of the corner simulations ----------------------------
from model import corner_sims


def test_state_check_passes_the_design_value_and_fails_off_or_high():
    temps = [-40.0, 25.0, 125.0]
    r = [108e3, 110e3, 112e3]
    good = [charge_balance.ptat_design_current(t, x) for t, x in zip(temps, r)]
    corner_sims.check_state(temps, good, r)
    off = list(good); off[1] = 0.1e-6                    # start-up leg only
    with pytest.raises(spice.SimError):
        corner_sims.check_state(temps, off, r)
    high = list(good); high[2] = 2.0 * good[2]           # a factor of 2
    with pytest.raises(spice.SimError):
        corner_sims.check_state(temps, high, r)
    with pytest.raises(spice.SimError):
        corner_sims.check_state(temps, [float("nan")] * 3, r)


def test_sizes_read_from_the_netlists():
    w, l = corner_sims.dac1_size()
    assert 1.5e-15 * w * l == pytest.approx(0.96e-12, rel=0.01)     # C_ref of the architecture
    rw, rl, rb = corner_sims.cell_r_size()
    leff = (rb + 1) * rl + (2 / 1.85 * (rw + 0.006) + 0.18) * rb   # the kit's rppd model
    assert 260.0 * leff / rw == pytest.approx(108e3, rel=0.05)      # ~109 kohm of rppd
    with pytest.raises(spice.SimError):
        corner_sims.dac1_size(CASES / "bs_garbled.txt")


# ---- modulator_temps: the figures each run must print, X1's range, the sinc2 lengths ----------
def test_sinc2_lengths():
    assert modulator_temps.sinc2_length("typical", 25.0) == 64
    for corner, t in (("typical", -40.0), ("typical", 125.0), ("slow", 25.0), ("fast", 25.0)):
        assert modulator_temps.sinc2_length(corner, t) == 32


def test_run_figures_missing_or_garbled_fail():
    good = "idd_ma = 0.63\nx1_min_v = 0.31\nx1_max_v = 0.45\nv1_min_v = 0.9\nv1_max_v = 1.9\n"
    assert modulator_temps.run_figures(good)["x1_min_v"] == pytest.approx(0.31)
    with pytest.raises(spice.SimError):
        modulator_temps.run_figures(good.replace("idd_ma = 0.63\n", ""))
    with pytest.raises(spice.SimError):
        modulator_temps.run_figures(good.replace("0.31", "0.3.1"))


def test_x1_range_in_both_orders():
    runs = [dict(x1_min_v=0.31, x1_max_v=0.45), dict(x1_min_v=0.27, x1_max_v=0.52),
            dict(x1_min_v=0.35, x1_max_v=0.41)]
    assert modulator_temps.x1_range(runs) == (0.27, 0.52)
    assert modulator_temps.x1_range(runs[::-1]) == (0.27, 0.52)
    with pytest.raises(ValueError):
        modulator_temps.x1_range([])


def test_cell_r_size_reads_bends(tmp_path):
    """XR's w, l and bends from a netlist; a line without b (or no XR) fails."""
    good = tmp_path / "good.spice"
    good.write_text(".subckt erita_ptat VP VN VSS\nXR E8 VN VSS rppd w=2u l=41.775u b=18\n.ends\n")
    assert corner_sims.cell_r_size(good) == (2.0, 41.775, 18)
    for text in ("XR E8 VN VSS rppd w=2u l=836u\n", "XRG E8 VN VSS rppd w=2u l=20u b=0\n"):
        bad = tmp_path / "bad.spice"
        bad.write_text(text)
        with pytest.raises(spice.SimError):
            corner_sims.cell_r_size(bad)
