"""The loop after RST's fall (R-13, R-17): X1, V1, V2 and VCM from the fall on, in a whole-circuit run.

Clock k after RST spans [t_rst + k*T_clk, t_rst + (k+1)*T_clk). The steady range of V1 (V2) is
the lowest to highest value over the later half of the counted clocks, widened by tol on each
side, so that a loop still winding up when counting starts reads past that start. The loop has
settled at clock k when every later clock's extremes of V1 and V2 lie inside their steady ranges;
settle_clocks is the first such k (0: no clock outside). VCM's deviation is the largest distance
from its value in the last 100 ns before RST's fall.
"""
from pathlib import Path

import numpy as np

from . import spice

TOL_V = 0.02            # V, widening of the steady range on each side (20 mV: 1.6 % of V1's span)


def per_clock(t, y, t_rst, t_clk, clocks):
    """(lowest, highest) of y in each of the first `clocks` clocks after RST's fall."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(y)):
        raise ValueError("a waveform needs increasing times and finite values of the same length")
    if clocks < 1 or t_rst + clocks * t_clk > t[-1] + 1e-12:
        raise ValueError(f"the waveform ends at {t[-1]:.4g} s, before clock {clocks} after RST")
    lo, hi = np.empty(clocks), np.empty(clocks)
    for k in range(clocks):
        m = (t >= t_rst + k * t_clk) & (t < t_rst + (k + 1) * t_clk)
        if not m.any():
            raise ValueError(f"no point in clock {k} after RST")
        lo[k], hi[k] = y[m].min(), y[m].max()
    return lo, hi


def settle_clock(lo, hi, first_counted, tol=TOL_V):
    """The first clock k from which every clock's extremes lie within the counted clocks'
    range (clocks first_counted on) widened by tol."""
    lo, hi = np.asarray(lo, dtype=float), np.asarray(hi, dtype=float)
    if not 0 <= first_counted < lo.size:
        raise ValueError("the counted clocks must lie inside the run")
    rlo, rhi = lo[first_counted:].min() - tol, hi[first_counted:].max() + tol
    out = np.nonzero((lo < rlo) | (hi > rhi))[0]
    return int(out[-1] + 1) if out.size else 0


def _clocks(t, x1, vcm, v1, v2, t_fall, t_clk, clocks):
    """Per-clock extremes of X1, V1 and V2 from t_fall, and VCM's largest move (mV) from its
    value in the 100 ns before t_fall."""
    ext = {name: per_clock(t, w, t_fall, t_clk, clocks) for name, w in
           (("x1", x1), ("v1", v1), ("v2", v2), ("vcm", vcm))}
    t, vcm = np.asarray(t, dtype=float), np.asarray(vcm, dtype=float)
    held = (t >= t_fall - 100e-9) & (t < t_fall)
    if not held.any():
        raise ValueError("no point of VCM in the 100 ns before RST's fall")
    v0 = float(vcm[held].mean())
    c_lo, c_hi = ext.pop("vcm")
    return ext, 1e3 * float(max(abs(c_lo.min() - v0), abs(c_hi.max() - v0)))


def figures(t, x1, vcm, v1, v2, t_rst, t_clk, first_counted, clocks, tol=TOL_V):
    """Over `clocks` clocks from RST's fall, of which clocks first_counted on are counted: X1's
    extremes, the clock from which V1 and V2 have settled (against their range over the later
    half of the counted clocks), VCM's largest deviation (mV) from its value under RST, and V1's
    and V2's extremes."""
    if not 0 <= first_counted < clocks - 1:
        raise ValueError("the counted clocks must lie inside the run")
    steady_from = first_counted + (clocks - first_counted) // 2
    ext, vcm_dev = _clocks(t, x1, vcm, v1, v2, t_rst, t_clk, clocks)
    (x_lo, x_hi), (a_lo, a_hi), (b_lo, b_hi) = ext["x1"], ext["v1"], ext["v2"]
    return {
        "x1_min_v": float(x_lo.min()), "x1_max_v": float(x_hi.max()),
        "v1_min_v": float(a_lo.min()), "v1_max_v": float(a_hi.max()),
        "v2_min_v": float(b_lo.min()), "v2_max_v": float(b_hi.max()),
        "settle_clocks": max(settle_clock(a_lo, a_hi, steady_from, tol),
                             settle_clock(b_lo, b_hi, steady_from, tol)),
        "vcm_dev_mv": vcm_dev,
    }


def settle_in_window(lo, hi, v_min, v_max):
    """The first clock from which every clock's extremes lie within v_min..v_max (0: none out)."""
    lo, hi = np.asarray(lo, dtype=float), np.asarray(hi, dtype=float)
    if lo.shape != hi.shape or lo.size == 0 or not v_min < v_max:
        raise ValueError("need per-clock extremes and a window v_min < v_max")
    out = np.nonzero((lo < v_min) | (hi > v_max))[0]
    return int(out[-1] + 1) if out.size else 0


def after_fall(t, x1, vcm, v1, v2, t_fall, t_clk, clocks, v_min=0.5, v_max=2.4):
    """Over `clocks` clocks from a later RST's fall at t_fall (after a clock gap or a TM change):
    X1's extremes, the clock from which V1 and V2 stay inside the OTAs' output window
    (v_min..v_max: 0.5 to 2.4 V, the architecture's), and VCM's largest move (mV) from its value
    in the 100 ns before the fall."""
    ext, vcm_dev = _clocks(t, x1, vcm, v1, v2, t_fall, t_clk, clocks)
    (x_lo, x_hi), (a_lo, a_hi), (b_lo, b_hi) = ext["x1"], ext["v1"], ext["v2"]
    return {
        "x1_min_v": float(x_lo.min()), "x1_max_v": float(x_hi.max()),
        "settle_clocks": max(settle_in_window(a_lo, a_hi, v_min, v_max),
                             settle_in_window(b_lo, b_hi, v_min, v_max)),
        "vcm_dev_mv": vcm_dev,
    }


def read_run(folder):
    """(t, x1, vcm, v1, v2) of a modulator run's x1.txt (t, x1, t, vcm) and v12.txt (t, v1, t, v2)."""
    rows = []
    for name in ("x1.txt", "v12.txt"):
        r = np.array(spice.read_wrdata(Path(folder) / name))
        if r.ndim != 2 or r.shape[1] != 4 or not np.array_equal(r[:, 0], r[:, 2]):
            raise spice.SimError(f"{folder}/{name}: expected 4 columns (t, a, t, b) on one time base")
        rows.append(r)
    if rows[0].shape != rows[1].shape or not np.array_equal(rows[0][:, 0], rows[1][:, 0]):
        raise spice.SimError(f"{folder}: x1.txt and v12.txt are not on one time base")
    (a, b) = rows
    return a[:, 0], a[:, 1], a[:, 3], b[:, 1], b[:, 3]
