"""Command bench ota1_settle: OTA1's settling of V1 in phase 2, whole modulator on transistors (DR-10).

A power-up run (benches/ota1_settle_powerup.sp), then the clocked deck (benches/ota1_settle.sp)
from its state (model/whole.py), on $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The clocked deck stops
at the loop's first turn after RST and writes the last '1' clock and that '0' clock (settle.txt).

V1 alone cannot show OTA1's settling: X1 takes the cell's current through the cell filter (20 kohm,
5 pF), and after DAC1's kick the filter's capacitor gives back over ~100 ns the charge the kick drew
from it. So the settle figure is taken on W = V1 + Q_F/C_int1, with Q_F the charge that entered X1
through the filter's rppd since the window's start (v(XF) - v(X1) over R_F), R_F and C_int1 from
replicas in the same run. W holds DAC1's step and OTA1's settling alone; its final value in each
clock is the line through W over the 30 ns before P2E falls (5 ns before its VDDL/2 crossing),
which takes X1's drift with V1 (OTA1's finite gain). Checks, each an error with no figure:
W's step on the '1' clock within 5 % of 0.3008 (VREF + X1) (C_ref / C_int1 of the two cmim),
under 2 % of it on the '0' clock; X1 and X2 within 10 mV of VCM 5 ns before P2E rises and 5 ns
before it falls; W within half the band of its line there (not still moving).
Prints t_settle_d1_ns, t_settle_d0_ns (from P2E's rise until |W - its line| stays within 1e-4 of
the '1' clock's step), t_settle_ns (the larger), x1_min_v, x1_max_v, x1_dev_mv (X1 over both
clocks, DR-3), step_v (W's step), v1_step_v (V1's own), filter_share_v (their difference).
"""
from pathlib import Path

import numpy as np

from . import design, spice, whole

POWERUP = spice.ROOT / "benches" / "ota1_settle_powerup.sp"
CLOCKED = spice.ROOT / "benches" / "ota1_settle.sp"
TIMEOUT_S = 2400
COLUMNS = ("t", "v1", "x1", "xf", "x2", "vcm", "vref", "p2e", "vddl")
BAND = 1e-4             # of the '1' clock's step (DR-10)
STEP_TOL = 0.05         # W's step on the '1' clock against DAC1's charge
ZERO_STEP_TOL = 0.02    # W's step on the '0' clock, of the same
RANGE_V = 10e-3         # X1, X2 from VCM: both OTAs in their range
C_RATIO = 0.3008        # C_ref / C_int1, cmim area and fringe (erita_top)
R_F_NOM = 260.0 * 38.5 / 0.506 + 2 * 35.0 / 0.5       # ohm, the filter's rppd
C_INT1_NOM = 1.5e-15 * 40 * 53.3 + 0.04e-15 * 2 * (40 + 53.3)   # F


class MeasureError(spice.SimError):
    pass


def read_waves(path):
    """settle.txt (wrdata, one time column, names on the first line) as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise MeasureError(f"{path}: columns are not {' '.join(COLUMNS)}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        tok = line.split()
        if len(tok) != len(COLUMNS) or not all(spice._NUMBER.fullmatch(x) for x in tok):
            raise MeasureError(f"{path}: garbled line: {line[:60]}")
        rows.append([float(x) for x in tok])
    if len(rows) < 100:
        raise MeasureError(f"{path}: {len(rows)} rows, too few for two clocks")
    a = np.array(rows)
    if not np.all(np.isfinite(a)) or not np.all(np.diff(a[:, 0]) > 0):
        raise MeasureError(f"{path}: time not increasing or values not finite")
    return {n: a[:, k] for k, n in enumerate(COLUMNS)}


def last_at_or_before(t, when):
    i = int(np.searchsorted(t, when, side="right")) - 1
    if i < 0:
        raise MeasureError(f"no sample before {when * 1e9:.1f} ns")
    return i


def crossing(t, y, level, lo, hi, rising):
    """The first crossing of level in [lo, hi], interpolated; None if there is none."""
    above = y > level if rising else y < level
    idx = np.nonzero(above & (t >= lo) & (t <= hi))[0]
    if len(idx) == 0 or idx[0] == 0:
        return None
    i = idx[0]
    if (y[i - 1] > level) if rising else (y[i - 1] < level):
        return None
    return t[i - 1] + (t[i] - t[i - 1]) * (level - y[i - 1]) / (y[i] - y[i - 1])


def line_fit(t, y, lo, hi):
    """Least-squares line of y over [lo, hi]: (its value at t, as a function)."""
    m = (t >= lo) & (t <= hi)
    if m.sum() < 3:
        raise MeasureError(f"fewer than 3 samples in {lo * 1e9:.1f} .. {hi * 1e9:.1f} ns")
    slope, icpt = np.polyfit(t[m] - lo, y[m], 1)
    return lambda x: icpt + slope * (np.asarray(x) - lo)


def filter_charge(t, xf, x1, r_f):
    """The charge that entered X1 through the filter's rppd since t[0] (trapezoids)."""
    i = (xf - x1) / r_f
    return np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))


def measure(w, turn, tck0, tclk, r_f, c_int1):
    """The figures of the clocks turn - 1 ('1') and turn ('0'); MeasureError on a failed check."""
    if not abs(r_f / R_F_NOM - 1) < 0.15 or not abs(c_int1 / C_INT1_NOM - 1) < 0.15:
        raise MeasureError(f"a replica measures more than 15 % from its nominal value "
                           f"(R_F {r_f:.6g} ohm, C_int1 {c_int1:.6g} F)")
    t = w["t"]
    # W = V1 + Q_F/C_int1 takes out the charge that the cell and its filter pass into X1, so W holds
    # only DAC1's step and OTA1's settling: V1 is settled when W is within the band of its end line
    ww = w["v1"] + filter_charge(t, w["xf"], w["x1"], r_f) / c_int1
    band = None
    out = {}
    edges = []
    for j, name in ((0, "d1"), (1, "d0")):
        k = turn - 1 + j
        t0 = tck0 + k * tclk
        vh = w["vddl"][last_at_or_before(t, t0 + 370e-9)] / 2
        tr = crossing(t, w["p2e"], vh, t0 + 200e-9, t0 + 300e-9, True)
        tf = crossing(t, w["p2e"], vh, t0 + 350e-9, t0 + 600e-9, False)
        if tr is None or tf is None:
            raise MeasureError(f"no P2E edges in clock {k}")
        te = tf - 5e-9
        end_w = line_fit(t, ww, te - 30e-9, te)
        p1_w = line_fit(t, ww, tr - 100e-9, tr - 30e-9)
        step = float(end_w(tr) - p1_w(tr))
        v1_step = float(line_fit(t, w["v1"], te - 30e-9, te)(tr)
                        - line_fit(t, w["v1"], tr - 100e-9, tr - 30e-9)(tr))
        ib = last_at_or_before(t, tr - 5e-9)
        ie = last_at_or_before(t, te)
        vxref = C_RATIO * (w["vref"][ib] + w["x1"][ie])
        if j == 0:
            if abs(step - vxref) > STEP_TOL * vxref:
                raise MeasureError(f"W's step on the D = 1 clock {k} is {step:.6g} V, not the "
                                   f"{vxref:.6g} V of DAC1's charge")
            band = BAND * abs(step)
            out["step_v"] = step
            out["v1_step_v"] = v1_step
            out["filter_share_v"] = step - v1_step
        elif abs(step) > ZERO_STEP_TOL * vxref:
            raise MeasureError(f"W steps by {step:.6g} V on the D = 0 clock {k}")
        for i in (ib, ie):
            dx1 = abs(w["x1"][i] - w["vcm"][i])
            dx2 = abs(w["x2"][i] - w["vcm"][i])
            if dx1 > RANGE_V or dx2 > RANGE_V:
                raise MeasureError(f"clock {k}: X1 or X2 more than 10 mV from VCM (|X1 - VCM| "
                                   f"{dx1:.4g} V, |X2 - VCM| {dx2:.4g} V), an OTA is not in its range")
        err = np.abs(ww - end_w(t))
        tail = (t >= te - 30e-9) & (t <= te)
        resid = float(err[tail].max())
        if resid > band / 2:
            raise MeasureError(f"clock {k}: W is still moving at the end of phase 2 "
                               f"(residual {resid:.3g} V, half the band {band / 2:.3g} V)")
        # the last sample outside the band in phase 2, the crossing interpolated to the next one
        out_idx = np.nonzero((err > band) & (t >= tr) & (t <= te))[0]
        tl = tr
        if len(out_idx):
            i = out_idx[-1]
            tl = t[i] + (t[i + 1] - t[i]) * (err[i] - band) / (err[i] - err[i + 1])
        out[f"t_settle_{name}_ns"] = (tl - tr) * 1e9
        edges.append((tr, tf))
    out["t_settle_ns"] = max(out["t_settle_d1_ns"], out["t_settle_d0_ns"])
    # X1 over both clocks, from 250 ns before the first P2E rise to 30 ns after the second's fall
    m = (t >= edges[0][0] - 250e-9) & (t <= edges[1][1] + 30e-9)
    out["x1_min_v"] = float(w["x1"][m].min())
    out["x1_max_v"] = float(w["x1"][m].max())
    out["x1_dev_mv"] = float(np.abs(w["x1"][m] - w["vcm"][m]).max() * 1e3)
    return out


def run(header, netlist, folder, temp_c):
    """Power-up, then the clocked deck from its state: the clocked run's standard output."""
    return whole.run_deck(header, netlist, folder, temp_c, CLOCKED, "ota1_settle", TIMEOUT_S,
                          powerup=POWERUP)


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    out = run(Path(env["SIGNOFF_HEADER"]).read_text(), Path(env["SIGNOFF_NETLIST"]).read_text(),
              folder, float(env["SIGNOFF_TEMP"]))
    turn, r_f, c_pf, points = spice.need(spice.figures(out), "turn_clock", "rf_ohm", "cint1_pf",
                                         "time_points")
    figs = measure(read_waves(folder / "settle.txt"), int(turn), design.T_CLK_START, design.T_CLK,
                   r_f, c_pf * 1e-12)
    for k in ("t_settle_d1_ns", "t_settle_d0_ns", "t_settle_ns", "x1_min_v", "x1_max_v",
              "x1_dev_mv", "step_v", "v1_step_v", "filter_share_v"):
        print(f"{k} = {figs[k]:.6g}")
    print(f"turn_clock = {int(turn)}")
    print(f"rf_kohm = {r_f / 1e3:.6g}")
    print(f"cint1_pf = {c_pf:.6g}")
    print(f"time_points = {int(points)}")
    return 0


if __name__ == "__main__":
    spice.command_main(main)
