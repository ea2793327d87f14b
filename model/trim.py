"""Trim of the code to temperature (architecture, "Principle and nominal numbers"; DR-8).

A gain and offset from the codes at 0 and 100 C,
    T_lin = a + b*code,
then one fixed curvature term, fitted once at the typical corner without mismatch and
applied to temperature (not to code, so it holds at every corner's code scale):
    T = T_lin + q*T_lin*(T_lin - 100).
"""
import numpy as np

T_LOW = 0.0
T_HIGH = 100.0


def two_point(code_low, code_high, t_low=T_LOW, t_high=T_HIGH):
    """Gain and offset (a, b) of T_lin = a + b*code from two trim points."""
    if code_high == code_low:
        raise ValueError("trim codes at the two temperatures are equal: no gain")
    b = (t_high - t_low) / (code_high - code_low)
    a = t_low - b * code_low
    return a, b


def apply(codes, a, b, q):
    """Temperature from codes with the trim (a, b) and the fixed curvature q."""
    t_lin = a + b * np.asarray(codes, dtype=float)
    return t_lin + q * t_lin * (t_lin - T_HIGH)


def trim_points(temps_c, codes):
    """Gain and offset (a, b) of one curve, from its codes at 0 and 100 C (interpolated).

    The curve may come in either temperature order; a curve that is not over distinct
    temperatures, holds a non-finite value or does not span both trim points fails."""
    temps = np.asarray(temps_c, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if temps.ndim != 1 or temps.size != codes.size or temps.size < 3:
        raise ValueError("need matching temperatures and codes, at least three points")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(codes))):
        raise ValueError("a temperature or code is not finite")
    order = np.argsort(temps)
    t, c = temps[order], codes[order]
    if np.any(np.diff(t) <= 0):
        raise ValueError("the temperatures are not distinct")
    if not (t[0] <= T_LOW and t[-1] >= T_HIGH):
        raise ValueError("the sweep must include both trim temperatures")
    return two_point(np.interp(T_LOW, t, c), np.interp(T_HIGH, t, c))


def fit_curvature(temps_c, codes):
    """Least-squares q for the curvature term, after the two-point trim of this curve.

    The residual T - T_lin is modelled as q*T_lin*(T_lin - 100), zero at both trim points.
    """
    a, b = trim_points(temps_c, codes)
    temps = np.asarray(temps_c, dtype=float)
    t_lin = a + b * np.asarray(codes, dtype=float)
    basis = t_lin * (t_lin - T_HIGH)
    den = float(np.dot(basis, basis))
    if den == 0.0:
        raise ValueError("curvature basis is zero: the curve spans only the trim points")
    return float(np.dot(basis, temps - t_lin) / den)


def errors(temps_c, codes, q):
    """Error after trim (C) of every point, in the order given: codes at 0 and 100 C are
    read off the curve."""
    a, b = trim_points(temps_c, codes)
    return apply(codes, a, b, q) - np.asarray(temps_c, dtype=float)


def worst(errs):
    """The largest error magnitude, sign kept (the worst of both signs)."""
    e = np.asarray(errs, dtype=float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("no finite errors to judge")
    return float(e[np.argmax(np.abs(e))])
