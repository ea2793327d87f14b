"""Command bench modulator_temps: the whole modulator at -40, 25 and 125 C at once.

It runs the modulator deck (benches/modulator.sp) on $SIGNOFF_HEADER and $SIGNOFF_NETLIST
at three temperatures in parallel (DR-11), takes the sinc2-weighted density of each, and
compares the 25 C one with the model, mu = I_T*T_clk/Q_ref, whose I_T and Q_ref are
simulated at the same corner (corner_sims). Prints:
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
TIMEOUT_S = 3600


def rise_min(dens):
    """The smaller of the two density steps over temperature (TEMPS order)."""
    d = np.asarray(dens, dtype=float)
    if d.size != 3:
        raise ValueError("need densities at three temperatures")
    return float(min(d[1] - d[0], d[2] - d[1]))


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
        deck = spice.build_deck(f"* Erita modulator at {t:g} C", header, netlist, body, temp_c=t)
        procs.append((t, sub, spice.start(deck, sub, "modulator")))
    it, cref = corner_sims.run(env, folder, TEMPS)
    mu_model = [charge_balance.density(i, charge_balance.q_ref(c)) for i, c in zip(it, cref)]
    dens = []
    for t, sub, p in procs:
        log = spice.finish(p, TIMEOUT_S)
        d, _ = bitstream.density_from_file(sub / "bs.txt", vddd)
        dens.append(d)
        figs = spice.figures(log)
        for k in ("idd_ma", "x1_min_v"):
            if k in figs:
                print(f"{k}_{'m40' if t < 0 else int(t)} = {figs[k]:.6g}")
    names = ["m40", "25", "125"]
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
