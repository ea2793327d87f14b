"""The PTAT cell's charge per clock with its V- driven by X1's waveform (DR-3, R-14).

Used by modulator_temps at -40 and 125 C, at the corner of $SIGNOFF_HEADER:
1. the whole-circuit run at that temperature writes X1 and VCM (its x1.txt);
2. X1's waveform over the run's counted clocks, with T_LEAD before them, becomes the PWL of a
   source that drives X1 in benches/cell_x1.sp (the cell, its T-switch and its 20 kohm / 5 pF
   filter, as in erita_top);
3. the same deck runs again with X1 held still at VCM's mean over the window.
The charge is probed at the cell's own VN pin, on the cell's side of the filter: the filter's
own charge sharing (C_F times V_NC's change over the window) is not the cell's. The charge per
clock in the driven run is compared with I_T*T_clk from the held run. run_temperature gives,
for one temperature (suffix m40 or 125):
  q_err_pct_<t>   100*(charge per clock driven / I_T*T_clk held - 1), signed
  it_ua_<t>       I_T with X1 held (uA)
  x1_min_v_<t>, x1_max_v_<t>   X1's extremes in the window
A failed simulation, a missing figure or a cell not in its design state is an error.
"""
from pathlib import Path

import numpy as np

import re

from . import corner_sims, design, spice, whole
from .hv_stress import devices_of

CELL = spice.ROOT / "benches" / "cell_x1.sp"
T_LEAD = 1e-6                   # s of the waveform before the window (the cell settles on it)
I_REPLICA = 0.5e-6              # A in the deck's replica of the cell's R
TIMEOUT_CELL_S = 1200
# X1's waveform as PWL points within 0.1 mV of the run's own: the simulator's 0.5 ns points
# (about 1,700 a clock) as breakpoints cost minutes; 0.1 mV on C_F is 0.5 fC, 1e-5 of the charge
PWL_TOL_V = 1e-4


def first_edge(t_rst=design.T_RST, t_clk=design.T_CLK):
    """The first rising CLK edge after RST falls (CLK rises at multiples of T_clk)."""
    return (np.floor(t_rst / t_clk + 1e-9) + 1) * t_clk


def window(clocks, settle=design.SETTLE_CLOCKS):
    """(start, end) of the window in the modulator run's time, in s: from the first counted
    clock (the first rising edge after RST plus the settling clocks), clocks long."""
    t0 = float(first_edge() + settle * design.T_CLK)
    return t0, t0 + clocks * design.T_CLK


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


def simplify(t, v, tol=PWL_TOL_V):
    """The fewest of the waveform's own points whose straight lines stay within tol of every
    point (Ramer-Douglas-Peucker, vertical distance); the ends are always kept."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2 or np.any(np.diff(t) <= 0):
        raise spice.SimError("the waveform's time does not increase")
    if not tol > 0:
        raise ValueError("the tolerance must be positive")
    keep = np.zeros(t.size, dtype=bool)
    keep[0] = keep[-1] = True
    stack = [(0, t.size - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        line = v[a] + (v[b] - v[a]) * (t[a + 1:b] - t[a]) / (t[b] - t[a])
        err = np.abs(v[a + 1:b] - line)
        k = int(np.argmax(err))
        if err[k] > tol:
            m = a + 1 + k
            keep[m] = True
            stack += [(a, m), (m, b)]
    return t[keep], v[keep]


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


def cell_state(ic_text, deck_nodes, prefix="xdut.", skip=("xio.",)):
    """Nodesets for this deck from the whole-circuit power-up's state (wrnodev): each node of
    the top's instance (prefix) that is a transistor node of this deck, under its name here.
    erita_io's inner nodes (skip) are left out: the power-up holds RST high, this deck RST low,
    and their nodesets against its own inputs sent the DC point into the solver's fallback
    (slow, -40 C)."""
    out = []
    for line in whole.nodesets(ic_text).splitlines():
        m = re.fullmatch(r"\.nodeset v\(([^()\s]+)\)=(\S+)", line)
        if not m:
            raise spice.SimError(f"unexpected nodeset line: {line}")
        node = m.group(1)
        here = node[len(prefix):]
        if node.startswith(prefix) and here in deck_nodes and not here.startswith(skip):
            out.append(f".nodeset v({here})={m.group(2)}")
    if not any(l.startswith(".nodeset v(xptat.") for l in out):
        raise spice.SimError("the power-up state holds none of the cell's nodes")
    return "* the whole-circuit power-up's state (model/cell_x1.py)\n" + "\n".join(out) + "\n"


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


def run_temperature(t, n, wave, win, state_ic, header, netlist, folder, cell_body):
    """The driven and held cell runs at one temperature, one after the other, on X1's waveform
    (t, x1, vcm) and the counted window win = (start, end) of the run it came from, starting
    from that run's power-up state (its wrnodev file state_ic)."""
    w0, w1 = win
    clocks = int(round((w1 - w0) / design.T_CLK))
    if clocks < 1 or abs(clocks * design.T_CLK - (w1 - w0)) > 1e-12:
        raise ValueError(f"the window {w0:.4e} to {w1:.4e} s is not a whole number of clocks")
    tw0, tw1 = T_LEAD, T_LEAD + (w1 - w0)
    tm, x1, vcm = wave
    pwl = simplify(*cut(tm, x1, w0 - T_LEAD, w1))
    hold = mean_over(tm, vcm, w0, w1)
    figs = {}
    for kind, text in (("driven", source_text(tw0, tw1, pwl=pwl)),
                       ("held", source_text(tw0, tw1, hold=hold))):
        d = Path(folder) / f"cell_{n}_{kind}"
        d.mkdir(parents=True, exist_ok=True)
        (d / "x1_source.inc").write_text(text)
        deck = spice.build_deck(f"* Erita cell with X1 {kind} at {t:g} C", header, netlist,
                                cell_body, temp_c=t)
        (d / "cell_nodes.sp").write_text(deck)
        nodes = {p for _, _, pins in devices_of(d / "cell_nodes.sp", follow=False)
                 for p in pins.values()}
        (d / "cell_state.inc").write_text(cell_state(Path(state_ic).read_text(), nodes))
        out = spice.run(deck, d, "cell", timeout_s=TIMEOUT_CELL_S)
        whole.check_start(out + (d / "cell.err").read_text(errors="replace"),
                          where=f"the cell run ({kind}, {t:g} C)")
        figs[kind] = spice.figures(out)
    q_d, x1_lo, x1_hi = spice.need(figs["driven"], "q_c", "x1_min_v", "x1_max_v")
    q_h, rr_v = spice.need(figs["held"], "q_c", "rr_v")
    it = q_h / (tw1 - tw0)
    corner_sims.check_state([t], [it], [rr_v / I_REPLICA])
    return {f"it_ua_{n}": it * 1e6, f"x1_min_v_{n}": x1_lo, f"x1_max_v_{n}": x1_hi,
            f"q_err_pct_{n}": q_err_pct(q_d, clocks, q_h, tw1 - tw0)}
