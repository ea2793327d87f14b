"""Command bench temp_error: temperature error after trim, from the cell's current.

The PTAT cell's current I_T(T) and DAC1's capacitance C_ref(T) are simulated at the
corner (and the sample's mismatch) from -40 to 125 C in 5 C steps; the code is the ideal
sinc2 output of the charge-balance density, code = N^2 * I_T*T_clk/Q_ref (quantization
and the modulator's own errors are left to modulator_temps). The trim of the architecture
(gain and offset at 0 and 100 C, fixed curvature q on temperature, DR-8) gives:
  err_c        the largest error magnitude after trim (C)
  untrimmed_c  the largest error with the typical corner's nominal conversion (C)
  curv_q, trim_a, trim_b   this curve's own curvature fit and two-point trim
"""
import sys
from pathlib import Path

import numpy as np

from . import charge_balance, corner_sims, design, spice, trim

TEMPS = tuple(float(t) for t in range(-40, 126, 5))
# the one failure of a run whose simulation completed: make curvature writes the term
NO_CURVATURE = "no committed curvature term (model/curvature.py): run make curvature"


def codes_from(it, cref, n=design.OSR):
    """Ideal sinc2 codes N^2*mu of the cell currents it (A) against DAC1's capacitances cref (F)."""
    it, cref = np.asarray(it, dtype=float), np.asarray(cref, dtype=float)
    if it.shape != cref.shape or it.size == 0:
        raise ValueError("need one C_ref for each cell current")
    if not (np.all(np.isfinite(it)) and np.all(np.isfinite(cref))):
        raise ValueError("a cell current or C_ref is not finite")
    return np.array([n * n * charge_balance.density(i, charge_balance.q_ref(c))
                     for i, c in zip(it, cref)])


def load_curvature():
    """The committed curvature term and nominal conversion (model/curvature.py)."""
    try:
        from . import curvature
    except ImportError:
        return None
    return curvature


def fit_figures(temps, codes):
    """This curve's own curvature fit and two-point trim: curv_q, trim_a, trim_b."""
    a, b = trim.trim_points(temps, codes)
    return {"curv_q": trim.fit_curvature(temps, codes), "trim_a": a, "trim_b": b}


def error_figures(temps, codes, cur):
    """err_c and untrimmed_c (C, magnitudes) with the committed curvature cur (Q, A, B)."""
    err = trim.worst(trim.errors(temps, codes, cur.Q))
    untrimmed = trim.worst(trim.apply(codes, cur.A, cur.B, cur.Q) - np.asarray(temps, dtype=float))
    return {"err_c": abs(err), "untrimmed_c": abs(untrimmed)}


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    it, cref = corner_sims.run(env, folder, TEMPS)
    temps = np.array(TEMPS)
    codes = codes_from(it, cref)
    fit = fit_figures(temps, codes)
    print(f"curv_q = {fit['curv_q']:.6e}")
    print(f"trim_a = {fit['trim_a']:.6f}")
    print(f"trim_b = {fit['trim_b']:.8f}")
    print(f"it_25_ua = {np.interp(25.0, temps, it) * 1e6:.5f}")
    cur = load_curvature()
    if cur is None:
        raise spice.SimError(NO_CURVATURE)
    figs = error_figures(temps, codes, cur)
    print(f"err_c = {figs['err_c']:.4f}")
    print(f"untrimmed_c = {figs['untrimmed_c']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
