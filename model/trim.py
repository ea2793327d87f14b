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


def fit_curvature(temps_c, codes):
    """Least-squares q for the curvature term, after the two-point trim of this curve.

    The residual T - T_lin is modelled as q*T_lin*(T_lin - 100), zero at both trim points.
    """
    temps = np.asarray(temps_c, dtype=float)
    codes = np.asarray(codes, dtype=float)
    a, b = two_point(np.interp(T_LOW, temps, codes), np.interp(T_HIGH, temps, codes))
    t_lin = a + b * codes
    basis = t_lin * (t_lin - T_HIGH)
    den = float(np.dot(basis, basis))
    if den == 0.0:
        raise ValueError("curvature basis is zero: the curve spans only the trim points")
    return float(np.dot(basis, temps - t_lin) / den)


def errors(temps_c, codes, q):
    """Error after trim (C) of every point: codes at 0 and 100 C are read off the curve."""
    temps = np.asarray(temps_c, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if temps.size != codes.size or temps.size < 3:
        raise ValueError("need matching temperatures and codes, at least three points")
    if not (temps.min() <= T_LOW and temps.max() >= T_HIGH):
        raise ValueError("the sweep must include both trim temperatures")
    a, b = two_point(np.interp(T_LOW, temps, codes), np.interp(T_HIGH, temps, codes))
    return apply(codes, a, b, q) - temps


def worst(errs):
    """The largest error magnitude, sign kept (the worst of both signs)."""
    e = np.asarray(errs, dtype=float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("no finite errors to judge")
    return float(e[np.argmax(np.abs(e))])
