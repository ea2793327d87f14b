"""temp_error's figures, the corner runs that feed it, and make curvature's reading of its run."""
import types

import numpy as np
import pytest

import write_curvature
from conftest import CASES, edit
from model import corner_sims, design, spice, temp_error

T = np.array(temp_error.TEMPS)
K_PTAT = 5e-9              # A/K: 1.491 uA at 25 C
C_REF = 0.96e-12
CODE_PER_K = design.OSR ** 2 * K_PTAT * design.T_CLK / (C_REF * (design.VREF + design.VCM))


def ptat_codes(gain=1.0, temps=T):
    it = gain * K_PTAT * (np.asarray(temps) + 273.15)
    return temp_error.codes_from(it, np.full(it.size, C_REF))


def nominal(q=0.0):
    """The committed curvature of a part whose code is exactly CODE_PER_K*(T + 273.15)."""
    return types.SimpleNamespace(Q=q, A=-273.15, B=1.0 / CODE_PER_K)


# ---- codes --------------------------------------------------------------------------
def test_code_known_answer():
    # mu = 1.5 uA * 500 ns / (0.96 pF * 1.6 V) = 0.48828125: code 8000 of 16384
    assert temp_error.codes_from([1.5e-6], [0.96e-12])[0] == pytest.approx(8000.0, rel=1e-12)
    assert temp_error.codes_from([1.5e-6], [1.92e-12])[0] == pytest.approx(4000.0, rel=1e-12)


@pytest.mark.parametrize("it, cref", [([np.nan], [C_REF]), ([1.5e-6], [np.nan]),
                                      ([-1.5e-6], [C_REF]), ([1.5e-6], [0.0]),
                                      ([1.5e-6, 1.6e-6], [C_REF]), ([], [])])
def test_code_bad_input_fails(it, cref):
    with pytest.raises(ValueError):
        temp_error.codes_from(it, cref)


# ---- the fit that make curvature commits ------------------------------------------------
def test_fit_figures_known_answer():
    f = temp_error.fit_figures(T, ptat_codes())
    assert f["trim_a"] == pytest.approx(-273.15, abs=1e-6)
    assert f["trim_b"] == pytest.approx(1.0 / CODE_PER_K, rel=1e-9)
    assert f["curv_q"] == pytest.approx(0.0, abs=1e-12)


# ---- err_c and untrimmed_c ----------------------------------------------------------
def test_errors_of_an_exact_ptat_part_are_zero():
    f = temp_error.error_figures(T, ptat_codes(), nominal())
    assert f["err_c"] == pytest.approx(0.0, abs=1e-9)
    assert f["untrimmed_c"] == pytest.approx(0.0, abs=1e-9)


def test_curvature_term_known_answer():
    # q*T*(T - 100) with q = 1e-4: 0.56 C at -40 C (0.3125 at 125 C, -0.25 at 50 C)
    f = temp_error.error_figures(T, ptat_codes(), nominal(1e-4))
    assert f["err_c"] == pytest.approx(0.56, abs=1e-6)
    assert f["untrimmed_c"] == pytest.approx(0.56, abs=1e-6)


@pytest.mark.parametrize("gain", [1.02, 0.98])
def test_gain_error_trims_out_but_not_untrimmed(gain):
    # 2 % of absolute temperature, worst at 125 C: 7.963 C, of either sign
    f = temp_error.error_figures(T, ptat_codes(gain), nominal())
    assert f["err_c"] == pytest.approx(0.0, abs=1e-9)
    assert f["untrimmed_c"] == pytest.approx(0.02 * 398.15, rel=1e-6)


def test_figures_in_both_temperature_orders():
    codes = ptat_codes(1.02) + 3.0 * np.sin(T / 20.0)      # a wiggle that trim leaves
    up = temp_error.error_figures(T, codes, nominal(1e-4))
    down = temp_error.error_figures(T[::-1], codes[::-1], nominal(1e-4))
    assert up == pytest.approx(down, rel=1e-12)
    assert up["err_c"] > 0.1
    assert temp_error.fit_figures(T, codes) == pytest.approx(temp_error.fit_figures(T[::-1], codes[::-1]))


def test_errors_bad_input_fails():
    codes = ptat_codes()
    bad = codes.copy(); bad[3] = np.nan
    with pytest.raises(ValueError):
        temp_error.error_figures(T, bad, nominal())
    with pytest.raises(ValueError):                       # no 100 C trim point
        temp_error.error_figures(T[T < 60], codes[T < 60], nominal())


# ---- the corner runs: I_T and C_ref read from ngspice, on stand-in cells -----------------
HEADER = (CASES / "corner_sims_header.spice").read_text()
CELLS = (CASES / "corner_sims_cells.spice").read_text()


def corner_run(tmp_path, temps, cells=CELLS, header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    return corner_sims.run(env, tmp_path / "run", temps)


@pytest.mark.parametrize("temps", [[125.0, -40.0, 25.0], [-40.0, 25.0, 125.0][::-1]])
def test_corner_runs_known_answer(tmp_path, temps):
    it, cref = corner_run(tmp_path, temps)
    w, l = corner_sims.dac1_size()
    for t, i, c in zip(temps, it, cref):
        assert i == pytest.approx(K_PTAT * (t + 273.15), rel=1e-5)
        assert c == pytest.approx(1.5e-15 * w * l * (1 + 1e-3 * (t - 27.0)), rel=1e-5)


@pytest.mark.parametrize("old, new", [
    ("BIT vp vn i=5e-9*(temper+273.15)", "BIT vn vp i=5e-9*(temper+273.15)"),     # sign
    ("BIT vp vn i=5e-9*(temper+273.15)", "BIT vp vn i=0.5e-9*(temper+273.15)"),   # start-up leg only
    ("BIT vp vn i=5e-9*(temper+273.15)", "BIT vp vn i=10e-9*(temper+273.15)"),    # a factor of 2
    ("C1 p m c={1.5e-3*w*l} tc1=1e-3", "* no capacitor"),                         # C_ref missing
    ("C1 p m c={1.5e-3*w*l} tc1=1e-3", "C1 p m c={3e-3*w*l} tc1=1e-3"),           # C_ref doubled
])
def test_corner_runs_bad_cell_fails(tmp_path, old, new):
    with pytest.raises(spice.SimError):
        corner_run(tmp_path, [-40.0, 25.0], cells=edit(CELLS, old, new))


def test_corner_runs_missing_model_fails(tmp_path):
    cells = CELLS.replace(".subckt cap_cmim", ".subckt nokit_cmim")
    with pytest.raises(spice.SimError):
        corner_run(tmp_path, [25.0], cells=cells)


# ---- make curvature: the run's figures, or a failure --------------------------------------
RUNS = CASES / "curvature_runs"


@pytest.mark.parametrize("run, status", [("good", 0), ("good", 1), ("bootstrap", 1)])
def test_curvature_read_known_answer(run, status):
    q, a, b = write_curvature.read_run(RUNS / run, status)
    assert (q, a, b) == (pytest.approx(1.214449e-04), pytest.approx(-275.531476),
                         pytest.approx(0.03731780))


@pytest.mark.parametrize("run, status", [("good", 2), ("failed", 1), ("failed", 0), ("garbled", 0),
                                         ("missing", 0), ("two_runs", 0), ("no_such_run", 0)])
def test_curvature_failed_run_fails(run, status):
    with pytest.raises(spice.SimError):
        write_curvature.read_run(RUNS / run, status)


def test_curvature_written_and_read_back(tmp_path):
    out = tmp_path / "curvature.py"
    assert write_curvature.main([str(RUNS / "good"), "--out", str(out)]) == 0
    ns = {}
    exec(out.read_text(), ns)
    assert (ns["Q"], ns["A"], ns["B"]) == (pytest.approx(1.214449e-04), pytest.approx(-275.531476),
                                           pytest.approx(0.03731780))
    bad = tmp_path / "bad.py"
    assert write_curvature.main([str(RUNS / "failed"), "--status", "1", "--out", str(bad)]) == 1
    assert not bad.exists()
