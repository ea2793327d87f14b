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


def codes_from(it, cref, n=design.OSR):
    return np.array([n * n * charge_balance.density(i, charge_balance.q_ref(c))
                     for i, c in zip(it, cref)])


def load_curvature():
    """The committed curvature term and nominal conversion (model/curvature.py)."""
    try:
        from . import curvature
    except ImportError:
        return None
    return curvature


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    it, cref = corner_sims.run(env, folder, TEMPS)
    temps = np.array(TEMPS)
    codes = codes_from(it, cref)
    a, b = trim.two_point(np.interp(0.0, temps, codes), np.interp(100.0, temps, codes))
    print(f"curv_q = {trim.fit_curvature(temps, codes):.6e}")
    print(f"trim_a = {a:.6f}")
    print(f"trim_b = {b:.8f}")
    print(f"it_25_ua = {np.interp(25.0, temps, it) * 1e6:.5f}")
    cur = load_curvature()
    if cur is None:
        raise spice.SimError("no committed curvature term (model/curvature.py): run make curvature")
    err = trim.worst(trim.errors(temps, codes, cur.Q))
    untrimmed = trim.worst(trim.apply(codes, cur.A, cur.B, cur.Q) - temps)
    print(f"err_c = {abs(err):.4f}")
    print(f"untrimmed_c = {abs(untrimmed):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
