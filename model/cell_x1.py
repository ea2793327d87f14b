"""Command bench cell_x1: the PTAT cell's charge per clock with its V- driven by X1's waveform (DR-3).

At each of -40 and 125 C, at the corner of $SIGNOFF_HEADER:
1. the modulator deck (benches/modulator.sp, its supply ramp under RST and clocks) runs to
   the end of the window: CLOCKS clocks from the first counted clock, which follows the
   first rising CLK edge after RST by design.SETTLE_CLOCKS (the clocks the decimator
   counts; in the first clocks after RST X1 rose to 0.97 V at fast, 125 C, while OTA1 left
   its output range after the reset, and no code sees that charge); it writes X1 and VCM;
2. X1's waveform over those clocks, with T_LEAD before them, becomes the PWL of a source
   that drives X1 in benches/cell_x1.sp (the cell and its T-switch, as in erita_top);
3. the same deck runs again with X1 held still at VCM's mean over the window.
The charge delivered into X1 per clock in the driven run is compared with I_T*T_clk from the
held run. Prints, for each temperature (suffix m40, 125):
  q_err_pct_<t>   100*(charge per clock driven / I_T*T_clk held - 1), signed
  it_ua_<t>       I_T with X1 held (uA)
  x1_min_v_<t>, x1_max_v_<t>   X1's extremes in the window
and q_err_pct, the larger magnitude of the two. A failed simulation, a missing figure or a
cell not in its design state is an error with no figure.
"""
import sys
from pathlib import Path

import numpy as np

from . import corner_sims, design, spice

TEMPS = (-40.0, 125.0)
NAMES = ("m40", "125")
MODULATOR = spice.ROOT / "benches" / "modulator.sp"
CELL = spice.ROOT / "benches" / "cell_x1.sp"
CLOCKS = 10                     # clocks of X1's waveform, from the first counted clock
T_LEAD = 1e-6                   # s of the waveform before the window (the cell settles on it)
T_TAIL = 20e-9                  # s the modulator runs past the window's end
I_REPLICA = 0.5e-6              # A in the deck's replica of the cell's R
TIMEOUT_MOD_S = 5400            # s, one whole-circuit run to the window's end (32 to 40 us)
TIMEOUT_CELL_S = 1200


def first_edge(t_rst=design.T_RST, t_clk=design.T_CLK):
    """The first rising CLK edge after RST falls (CLK rises at multiples of T_clk)."""
    return (np.floor(t_rst / t_clk + 1e-9) + 1) * t_clk


def window(clocks=CLOCKS, settle=design.SETTLE_CLOCKS):
    """(start, end) of the window in the modulator run's time, in s: from the first counted
    clock (the first rising edge after RST plus the settling clocks), clocks long."""
    t0 = float(first_edge() + settle * design.T_CLK)
    return t0, t0 + clocks * design.T_CLK


def _swap_once(text, pattern_start, new, what):
    """text with its one line starting with pattern_start replaced by new."""
    lines = text.splitlines()
    hits = [i for i, l in enumerate(lines) if l.strip().lower().startswith(pattern_start)]
    if len(hits) != 1:
        raise spice.SimError(f"the modulator deck has {len(hits)} {what} lines, expected one")
    lines[hits[0]] = new
    return "\n".join(lines)


def modulator_body(body, t_stop):
    """The modulator deck's body cut to end at t_stop, saving and writing X1 and VCM only."""
    body = _swap_once(body, ".save", ".save v(xdut.x1) v(xdut.vcm)", ".save")
    # the whole-circuit deck's 0.5 ns ceiling (design notes: 1 ns stopped at -40 C)
    body = _swap_once(body, ".tran", f".tran 0.5n {t_stop * 1e6:.4f}u 0 0.5n", ".tran")
    lines = body.splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip().lower() == ".control"]
    ends = [i for i, l in enumerate(lines) if l.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise spice.SimError("the modulator deck has no single .control section")
    lines[starts[0]:ends[0] + 1] = [".control", "run", "wrdata x1.txt v(xdut.x1) v(xdut.vcm)", ".endc"]
    return "\n".join(lines)


def read_x1(path):
    """(t, x1, vcm) from the modulator run's wrdata file (t, x1, t, vcm)."""
    rows = np.array(spice.read_wrdata(path))
    if rows.shape[1] != 4:
        raise spice.SimError(f"{path}: expected 4 columns (t, x1, t, vcm), got {rows.shape[1]}")
    if not np.array_equal(rows[:, 0], rows[:, 2]):
        raise spice.SimError(f"{path}: the two time columns differ")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def cut(t, v, t_from, t_to):
    """The waveform from t_from to t_to, its ends interpolated, time shifted to start at 0."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise spice.SimError("the waveform's time does not increase")
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise spice.SimError(f"the waveform ({t[0]:.4e} to {t[-1]:.4e} s) does not hold "
                             f"{t_from:.4e} to {t_to:.4e} s")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    vv = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    tt = tt - t_from
    keep = np.concatenate(([True], np.diff(tt) > 1e-15))
    return tt[keep], vv[keep]


def mean_over(t, v, t_from, t_to):
    """Time average of v over t_from..t_to (trapezoids on the cut waveform)."""
    tt, vv = cut(t, v, t_from, t_to)
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def source_text(tw0, tw1, pwl=None, hold=None):
    """x1_source.inc: the window and VX1, either a PWL (t, v) or held at a voltage."""
    head = [f"* X1's source for benches/cell_x1.sp (written by model/cell_x1.py)",
            f".param tw0={tw0:.9e} tw1={tw1:.9e}"]
    if (pwl is None) == (hold is None):
        raise ValueError("give either a PWL or a held voltage")
    if hold is not None:
        return "\n".join(head + [f"VX1 x1 0 dc {hold:.6f}"]) + "\n"
    t, v = pwl
    pairs = [f"{a:.9e} {b:.6f}" for a, b in zip(t, v)]
    body = ["VX1 x1 0 PWL("] + ["+ " + " ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "\n".join(head + body + ["+ )"]) + "\n"


def q_err_pct(q_driven, clocks, q_held, t_window, t_clk=design.T_CLK):
    """Charge per clock driven against I_T*T_clk held, in per cent (signed)."""
    if q_held <= 0 or t_window <= 0 or clocks <= 0:
        raise ValueError("the held run's charge, the window and the clock count must be positive")
    if q_driven <= 0:
        raise ValueError("the driven run delivered no charge into X1: a swapped sign or a dead cell")
    per_clock = q_driven / clocks
    ref = q_held / t_window * t_clk
    return 100.0 * (per_clock / ref - 1.0)


def worst(values):
    """The largest magnitude of the values."""
    vals = [abs(float(v)) for v in values]
    if not vals or not all(np.isfinite(vals)):
        raise ValueError("no finite values to pick from")
    return max(vals)


def run_temperature(t, n, wave, header, netlist, folder, cell_body):
    """The driven and held cell runs at one temperature (two ngspice at once); its figures."""
    w0, w1 = window()
    tw0, tw1 = T_LEAD, T_LEAD + (w1 - w0)
    tm, x1, vcm = wave
    pwl = cut(tm, x1, w0 - T_LEAD, w1)
    hold = mean_over(tm, vcm, w0, w1)
    runs = {}
    try:
        for kind, text in (("driven", source_text(tw0, tw1, pwl=pwl)),
                           ("held", source_text(tw0, tw1, hold=hold))):
            d = folder / f"cell_{n}_{kind}"
            d.mkdir(parents=True, exist_ok=True)
            (d / "x1_source.inc").write_text(text)
            deck = spice.build_deck(f"* Erita cell with X1 {kind} at {t:g} C", header, netlist,
                                    cell_body, temp_c=t)
            runs[kind] = spice.start(deck, d, "cell")
        figs = {k: spice.figures(spice.finish(p, TIMEOUT_CELL_S)) for k, p in runs.items()}
    finally:
        stop(runs.values())
    q_d, x1_lo, x1_hi = spice.need(figs["driven"], "q_c", "x1_min_v", "x1_max_v")
    q_h, rr_v = spice.need(figs["held"], "q_c", "rr_v")
    it = q_h / (tw1 - tw0)
    corner_sims.check_state([t], [it], [rr_v / I_REPLICA])
    return {f"it_ua_{n}": it * 1e6, f"x1_min_v_{n}": x1_lo, f"x1_max_v_{n}": x1_hi,
            f"q_err_pct_{n}": q_err_pct(q_d, CLOCKS, q_h, tw1 - tw0)}


def stop(procs):
    """End the ngspice runs this bench started that are still running (after a failure)."""
    for p in procs:
        if p.poll() is None:
            p.kill()
            p.wait()


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    w0, w1 = window()
    mod = modulator_body(spice.bench_body(MODULATOR), w1 + T_TAIL)
    cell_body = spice.bench_body(CELL)
    procs, waves, failed = [], {}, {}
    try:
        for t, n in zip(TEMPS, NAMES):
            sub = folder / f"mod_{n}"
            deck = spice.build_deck(f"* Erita modulator to {CLOCKS} counted clocks at {t:g} C",
                                    header, netlist, mod, temp_c=t)
            procs.append((n, sub, spice.start(deck, sub, "modulator")))
        for n, sub, p in procs:
            try:
                spice.finish(p, TIMEOUT_MOD_S)
                waves[n] = read_x1(sub / "x1.txt")
            except spice.SimError as e:
                failed[n] = f"the whole-circuit run: {e}"
    finally:
        stop(p for _, _, p in procs)
    out = {}
    for t, n in zip(TEMPS, NAMES):
        if n not in waves:
            continue
        try:
            figs = run_temperature(t, n, waves[n], header, netlist, folder, cell_body)
        except (spice.SimError, ValueError) as e:
            failed[n] = f"the cell runs: {e}"
            continue
        for k, v in figs.items():
            print(f"{k} = {v:.5f}")
        out[n] = figs[f"q_err_pct_{n}"]
    if failed:
        # each temperature that ran is printed above; the worst of the two needs both
        for n, why in failed.items():
            print(f"error: cell_x1 at {n}: {why}")
        return 1
    print(f"q_err_pct = {worst(out.values()):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, OSError) as e:
        print(f"error: {e}")
        sys.exit(1)
