"""The modulator's bits from a transient, and their sinc2-weighted density.

The modulator deck writes v(bs) against time (wrdata). Bit k is BS sampled SAMPLE_DELAY
after the k-th counted CLK falling edge, as the decimator samples it (architecture,
erita_dec). A sample closer than 20 % of the swing to mid-rail is not a clean logic
level and is an error, not a guess.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import design, sinc2
from .spice import SimError, read_wrdata

T_RISE_FIRST = 0.0            # s, first CLK rising edge (the deck's CLK source)
T_HIGH = 250e-9               # s, CLK falls this long after it rises
SAMPLE_DELAY = 5e-9           # s, after the falling edge's start (5 ns edges)


def first_counted_clock(t_rst=design.T_RST, t_clk=design.T_CLK, settle=design.SETTLE_CLOCKS):
    """Index of the first counted clock: the first rising edge after RST, plus settle."""
    k0 = int(np.floor((t_rst - T_RISE_FIRST) / t_clk)) + 1
    return k0 + settle


def sample_times(count=design.COUNTED_CLOCKS, t_clk=design.T_CLK):
    k0 = first_counted_clock()
    k = np.arange(k0, k0 + count)
    return T_RISE_FIRST + k * t_clk + T_HIGH + SAMPLE_DELAY


def t_stop(count=design.COUNTED_CLOCKS, t_clk=design.T_CLK):
    """End of the transient: one clock after the last sample."""
    return float(sample_times(count, t_clk)[-1] + t_clk)


def bits_from_wave(t, v, v_high, times):
    """Threshold v(t) at the sample times; unclean levels raise."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise SimError("waveform time axis is empty or not increasing")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise SimError(f"waveform ends at {t[-1]:.3e} s, before the last sample {times[-1]:.3e} s")
    if v_high <= 0:
        raise SimError("logic high level must be positive")
    vs = np.interp(times, t, v)
    frac = vs / v_high
    bad = np.where((frac > 0.2) & (frac < 0.8))[0]
    if bad.size:
        raise SimError(f"{bad.size} samples of BS are not clean logic levels (first at "
                       f"{times[bad[0]]:.4e} s: {vs[bad[0]]:.3f} V)")
    return (frac >= 0.5).astype(int)


def density_from_file(path, v_high, n=design.OSR):
    rows = np.array(read_wrdata(path))
    if rows.shape[1] < 2:
        raise SimError(f"{path}: expected time and value columns")
    bits = bits_from_wave(rows[:, 0], rows[:, 1], v_high, sample_times(2 * n))
    return sinc2.density(bits, n), bits


def main(argv=None):
    """post script of the modulator deck: prints density (and ones) from $SIGNOFF_DIR/bs.txt."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = os.environ.get("SIGNOFF_VDDD")
    if vddd is None:
        raise SimError("SIGNOFF_VDDD is not set: the BS logic level is unknown")
    dens, bits = density_from_file(folder / "bs.txt", float(vddd))
    print(f"density = {dens:.6f}")
    print(f"ones = {int(bits.sum())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
