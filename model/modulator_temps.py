"""Command bench modulator_temps: the whole modulator at -40, 25 and 125 C at once.

It runs the modulator deck (benches/modulator.sp) on $SIGNOFF_HEADER and $SIGNOFF_NETLIST
at three temperatures in parallel (DR-11), takes the sinc2-weighted density of each, and
compares the 25 C one with the model, mu = I_T*T_clk/Q_ref, whose I_T and Q_ref are
simulated at the same corner (corner_sims). Its rows allow fewer counted clocks than the
modulator bench's 256: in the loop model (model/loop.py, mu = 0.3..0.8) sinc2 with N = 64
(128 counted clocks after the same 32 settling clocks) weighs the bits within 6e-4 of the
density, against the 0.005 of model_agreement at 25 C; at -40 and 125 C, where only
density_rising's 0.01 steps count, N = 32 (within 2.5e-3).
Prints:
  density_m40, density_25, density_125   transistor densities
  rise_min                               the smaller step, -40 -> 25 and 25 -> 125 C
  density_err                            |transistor - model| at 25 C
  modulator_share_c                      (transistor - model) at 25 C in C, signed (DR-12)
  model_m40, model_25, model_125         the model's densities
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import bitstream, charge_balance, corner_sims, design, spice

TEMPS = (-40.0, 25.0, 125.0)
DECK = spice.ROOT / "benches" / "modulator.sp"
TIMEOUT_S = 6000                # s, as the bench's minutes in signoff/erita.toml
N = {-40.0: 32, 25.0: 64, 125.0: 32}   # sinc2 length at each temperature (the modulator bench: OSR)
RUN_FIGURES = ("idd_ma", "x1_min_v", "x1_max_v", "v1_min_v", "v1_max_v")


def shortened(body, n):
    """The modulator deck's body with its run and measure windows cut to 2n counted clocks.

    The deck's own numbers (the end of the run and of the measure windows, for 2*OSR
    counted clocks) are replaced; each must be there, or the deck changed and this fails."""
    full_stop = bitstream.t_stop(2 * design.OSR)
    k0 = bitstream.first_counted_clock()
    full_last = (k0 + 2 * design.OSR) * design.T_CLK     # the end of the last counted clock
    new_stop = bitstream.t_stop(2 * n)
    new_last = (k0 + 2 * n) * design.T_CLK
    swaps = [(f"{full_stop * 1e6:.3f}u", f"{new_stop * 1e6:.3f}u"),
             (f"to={full_last * 1e6:.1f}u", f"to={new_last * 1e6:.1f}u")]
    for old, new in swaps:
        if old not in body:
            raise spice.SimError(f"the modulator deck has no '{old}': its run length changed")
        body = body.replace(old, new)
    return body


def rise_min(dens):
    """The smaller of the two density steps over temperature (TEMPS order)."""
    d = np.asarray(dens, dtype=float)
    if d.size != 3:
        raise ValueError("need densities at three temperatures")
    return float(min(d[1] - d[0], d[2] - d[1]))


def run_figures(log_text):
    """The figures every modulator run must print; a missing or garbled one raises (R-9)."""
    return dict(zip(RUN_FIGURES, spice.need(spice.figures(log_text), *RUN_FIGURES)))


def x1_range(runs):
    """X1's lowest and highest voltage over several runs' figures (the cell's V-, DR-3)."""
    if not runs:
        raise ValueError("no runs")
    return min(r["x1_min_v"] for r in runs), max(r["x1_max_v"] for r in runs)


def share_c(mu_tran, mu_model, mu_model_lo, mu_model_hi, t_lo, t_hi):
    """The transistor circuit's departure from the model at one temperature, in C."""
    slope = (mu_model_hi - mu_model_lo) / (t_hi - t_lo)
    if slope <= 0:
        raise ValueError("the model's density does not rise with temperature")
    return (mu_tran - mu_model) / slope


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    body = spice.bench_body(DECK)
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not vddd > 0:
        raise spice.SimError("SIGNOFF_VDDD is not set")
    procs = []
    for t in TEMPS:
        sub = folder / f"t{t:+.0f}"
        deck = spice.build_deck(f"* Erita modulator at {t:g} C", header, netlist,
                                shortened(body, N[t]), temp_c=t)
        procs.append((t, sub, spice.start(deck, sub, "modulator")))
    it, cref = corner_sims.run(env, folder, TEMPS)
    mu_model = [charge_balance.density(i, charge_balance.q_ref(c)) for i, c in zip(it, cref)]
    dens, runs = [], []
    names = ["m40", "25", "125"]
    for (t, sub, p), n in zip(procs, names):
        log = spice.finish(p, TIMEOUT_S)
        d, _ = bitstream.density_from_file(sub / "bs.txt", vddd, N[t])
        dens.append(d)
        figs = run_figures(log)
        runs.append(figs)
        for k, v in figs.items():
            print(f"{k}_{n} = {v:.6g}")
    lo, hi = x1_range(runs)
    print(f"x1_min_v = {lo:.6g}")
    print(f"x1_max_v = {hi:.6g}")
    for n, d, m in zip(names, dens, mu_model):
        print(f"density_{n} = {d:.6f}")
        print(f"model_{n} = {m:.6f}")
    print(f"rise_min = {rise_min(dens):.6f}")
    print(f"density_err = {abs(dens[1] - mu_model[1]):.6f}")
    print(f"modulator_share_c = {share_c(dens[1], mu_model[1], mu_model[0], mu_model[2], TEMPS[0], TEMPS[2]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
