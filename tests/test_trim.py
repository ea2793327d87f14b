"""The trim of the architecture (DR-8) on synthetic curves with known answers."""
import numpy as np
import pytest

from model import trim

T = np.arange(-40.0, 126.0, 5.0)


def curve(gain, offset, q_true):
    """Codes of a part whose temperature reads back through an exact curvature q_true."""
    # T = T_lin + q*T_lin*(T_lin-100) inverted numerically for T_lin, then code = (T_lin-offset)/gain
    t_lin = np.array([np.roots([q_true, 1 - 100 * q_true, -t])[-1].real if q_true else t for t in T])
    return (t_lin - offset) / gain


def test_two_point_known_answer():
    a, b = trim.two_point(1000.0, 3000.0)
    assert b == pytest.approx(0.05)
    assert a == pytest.approx(-50.0)


def test_two_point_equal_codes_fail():
    with pytest.raises(ValueError):
        trim.two_point(5.0, 5.0)


def test_curvature_fit_recovers_q():
    q_true = -2.0e-4
    codes = curve(0.02, -150.0, q_true)
    assert trim.fit_curvature(T, codes) == pytest.approx(q_true, rel=0.02)


def test_curvature_on_temperature_holds_at_another_code_scale():
    # the same part with a code scale 1.21x (a slow corner): q fitted on one holds on the other
    q_true = 3.0e-4
    c1 = curve(0.02, -150.0, q_true)
    c2 = curve(0.02 / 1.21, -150.0, q_true)
    q = trim.fit_curvature(T, c1)
    assert abs(trim.worst(trim.errors(T, c2, q))) < 0.01
    # and a sign error in q would not: the error grows to about 2*q*50*50
    assert abs(trim.worst(trim.errors(T, c2, -q))) > 1.0


def test_errors_known_answer_without_curvature():
    codes = (T + 200.0) * 50.0               # a perfectly linear part
    assert np.max(np.abs(trim.errors(T, codes, 0.0))) < 1e-9
    # a curvature term of 1e-3 adds 1e-3*T*(T-100) = -2.5 C at 50 C and 5.6 C at -40 C
    e = trim.errors(T, codes, 1e-3)
    assert e[T == 50.0][0] == pytest.approx(-2.5)
    assert trim.worst(e) == pytest.approx(5.6)


@pytest.mark.parametrize("errs, worst", [
    ([-1.5, 0.5, 1.0], -1.5), ([1.0, 0.5, -1.5], -1.5),      # negative worst first, then last
    ([1.5, -0.5, -1.0], 1.5), ([-1.0, -0.5, 1.5], 1.5),      # positive worst first, then last
    ([0.5, -1.5, 1.0], -1.5),                                # and in the middle
])
def test_worst_keeps_sign_in_both_orders(errs, worst):
    assert trim.worst(errs) == worst


def test_errors_in_both_temperature_orders():
    codes = curve(0.02, -150.0, 3.0e-4) + 0.5 * np.cos(T / 15.0)
    up = trim.errors(T, codes, 1e-4)
    down = trim.errors(T[::-1], codes[::-1], 1e-4)
    assert np.allclose(down, up[::-1], rtol=0, atol=1e-12)
    assert trim.fit_curvature(T[::-1], codes[::-1]) == pytest.approx(trim.fit_curvature(T, codes))
    # a shuffled sweep reads the same trim points
    k = np.random.default_rng(1).permutation(T.size)
    assert np.allclose(trim.errors(T[k], codes[k], 1e-4), up[k], rtol=0, atol=1e-12)


@pytest.mark.parametrize("temps", [[0.0, 50.0, 50.0, 100.0], [0.0, np.nan, 100.0]])
def test_repeated_or_missing_temperature_fails(temps):
    with pytest.raises(ValueError):
        trim.errors(temps, np.arange(len(temps), dtype=float), 0.0)


@pytest.mark.parametrize("temps", [[0.0, 100.0], [10.0, 20.0, 30.0], [0.0, 50.0, 90.0]])
def test_sweep_without_trim_points_fails(temps):
    with pytest.raises(ValueError):
        trim.errors(temps, np.arange(len(temps), dtype=float), 0.0)
    with pytest.raises(ValueError):
        trim.fit_curvature(temps, np.arange(len(temps), dtype=float))


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        trim.worst([])
    with pytest.raises(ValueError):
        trim.worst([np.nan, 1.0])
