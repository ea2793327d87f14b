"""Command bench modulator_temps: the whole modulator at -40, 25 and 125 C, and the cell check.

Each temperature is a power-up run and the clocked deck from its state (model/whole.py) on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. The sinc2-weighted density of each is compared with the
model, mu = I_T*T_clk/Q_ref, whose I_T and Q_ref are simulated at the same corner
(corner_sims). Sinc2 lengths: in the loop model (model/loop.py, mu = 0.3..0.8) N = 64 (128
counted clocks after the settling clocks) weighs the bits within 6e-4 of the density, against
the 0.005 of model_agreement (typical, 25 C); elsewhere, where only density_rising's 0.01 steps
and X1's range count, N = 32 (within 2.5e-3).

At -40 and 125 C X1's waveform over the counted clocks also drives the PTAT cell's V- in
benches/cell_x1.sp (model/cell_x1.py): the cell's charge per clock at its own VN pin against
I_T*T_clk with V- held (R-14).

At most two ngspice run at once: 25 C and the model's block runs in one slot; -40 C, its cell
runs, 125 C and its cell runs in the other.
Prints:
  density_m40, density_25, density_125   transistor densities
  rise_min                               the smaller step, -40 -> 25 and 25 -> 125 C
  density_err                            |transistor - model| at 25 C
  modulator_share_c                      (transistor - model) at 25 C in C, signed (DR-12)
  model_m40, model_25, model_125         the model's densities
  x1_min_v, x1_max_v                     X1's extremes over the three runs from RST's fall (R-13)
  settle_clocks                          the clock after RST's fall from which V1 and V2 stay
                                         within their counted clocks' range (model/after_reset.py)
  vcm_dev_mv                             VCM's largest move from its value under RST (R-17)
  hv_vgs_max, hv_vgd_max, hv_vgb_max, hv_vds_max, npn_vce_max, lv_vgs_max, node_min_v
                                         at the fast corner only: device stress over the three
                                         runs, power-up and clocked (model/hv_stress.py; DR-6,
                                         R-12, R-19)
  cell_q_err_pct                         the cell check's larger magnitude of -40 and 125 C
"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import after_reset, bitstream, cell_x1, charge_balance, corner_sims, design, hv_stress, spice, whole

TEMPS = (-40.0, 25.0, 125.0)
NAMES = ("m40", "25", "125")
N_AGREEMENT = 64                # sinc2 length at typical, 25 C (model_agreement)
N_OTHER = 32                    # at every other corner and temperature
TIMEOUT_S = 3600                # s, one clocked run
RUN_FIGURES = ("idd_ma", "x1_min_v", "x1_max_v", "v1_min_v", "v1_max_v")


def sinc2_length(corner, temp_c):
    """The sinc2 length N of the run at the corner and temperature (2N counted clocks)."""
    return N_AGREEMENT if corner == "typical" and temp_c == 25.0 else N_OTHER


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


STRESS_CORNER = "fast"
STRESS = ("hv_vgs_max", "hv_vgd_max", "hv_vgb_max", "hv_vds_max", "npn_vce_max", "lv_vgs_max")


def stress_lines(stress):
    """The device-stress figures, the largest over the runs {name: (figs, counts, low)} (the
    lowest for node_min_v), each with a note of the device or node, run and time."""
    lines = []
    for key in STRESS:
        seen = [(s[0][key], name) for name, s in stress.items() if s[0][key].value is not None]
        if not seen:
            raise spice.SimError(f"no run gave {key}")
        w, name = max(seen, key=lambda x: x[0].value)
        lines.append(f"{key} = {w.value:.4f}")
        lines.append(f"note: {key} {w.value:.4f} V on {w.device} ({w.pins}) at {w.time * 1e6:.4f} us"
                     f" of the {name} run")
    (v, node, t), name = min(((s[2], name) for name, s in stress.items()), key=lambda x: x[0][0])
    lines.append(f"node_min_v = {v:.4f}")
    lines.append(f"note: node_min_v {v:.4f} V on {node} at {t * 1e6:.4f} us of the {name} run")
    return lines


def share_c(mu_tran, mu_model, mu_model_lo, mu_model_hi, t_lo, t_hi):
    """The transistor circuit's departure from the model at one temperature, in C."""
    slope = (mu_model_hi - mu_model_lo) / (t_hi - t_lo)
    if slope <= 0:
        raise ValueError("the model's density does not rise with temperature")
    return (mu_tran - mu_model) / slope


class Runs:
    """The runs of one corner, in folder, on one header and netlist."""

    def __init__(self, env, folder, vddd):
        self.env, self.folder, self.vddd = env, Path(folder), vddd
        self.header = Path(env["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        self.cell_body = spice.bench_body(cell_x1.CELL)
        self.corner = env.get("SIGNOFF_CORNER", "")
        # the stress rows are judged at the fast corner (highest supply and VDDL): only there do
        # the runs keep every node, which costs memory and time
        self.stress_corner = self.corner == STRESS_CORNER

    def modulator(self, t, name):
        """One whole-circuit run: (its figures, density, X1's waveform, the counted window)."""
        n = sinc2_length(self.corner, t)
        sub = self.folder / f"t{name}"
        out = whole.run(self.header, self.netlist, sub, t, 2 * n, design.SETTLE_CLOCKS, TIMEOUT_S,
                        stress=self.stress_corner)
        figs = run_figures(out)
        if self.stress_corner:
            figs["stress"] = self.stress(sub, 2 * n)
        # X1, V1 and V2 from RST's fall: clock 0 after RST, then the settling clocks,
        # then the counted clocks
        figs.update(after_reset.figures(*after_reset.read_run(sub), design.T_RST, design.T_CLK,
                                        1 + design.SETTLE_CLOCKS, 1 + design.SETTLE_CLOCKS + 2 * n))
        dens, _ = bitstream.density_from_file(sub / "bs.txt", self.vddd, n)
        return figs, dens, cell_x1.read_x1(sub / "x1.txt"), cell_x1.window(2 * n)

    def stress(self, sub, counted):
        """Device stress over the power-up and the clocked run (DR-6, R-12, R-19); the rawfiles
        are removed once read."""
        runs = [(sub / "powerup.sp", sub / "powerup.raw", hv_stress.tran_stop(sub / "powerup.sp")),
                (sub / "modulator.sp", sub / "modulator.raw",
                 (4 + design.SETTLE_CLOCKS + counted) * design.T_CLK + 260e-9)]
        try:
            return hv_stress.of_runs(runs)
        finally:
            for _, raw, _ in runs:
                Path(raw).unlink(missing_ok=True)

    def cell(self, t, name, wave, window):
        """The cell check at one temperature on X1's waveform (cell_x1.run_temperature),
        started from the same run's power-up state."""
        return cell_x1.run_temperature(t, name, wave, window, self.folder / f"t{name}" / "powerup.ic",
                                       self.header, self.netlist, self.folder, self.cell_body)

    def slot_25(self):
        figs = self.modulator(25.0, "25")
        it, cref = corner_sims.run(self.env, self.folder, TEMPS)
        return figs, (it, cref)

    def slot_hot_cold(self):
        out = {}
        for t, name in ((-40.0, "m40"), (125.0, "125")):
            figs, dens, wave, window = self.modulator(t, name)
            out[name] = (figs, dens, self.cell(t, name, wave, window))
        return out


def main():
    env = spice.signoff_env()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not vddd > 0:
        raise spice.SimError("SIGNOFF_VDDD is not set")
    runs = Runs(env, env["SIGNOFF_DIR"], vddd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        a = pool.submit(runs.slot_25)
        b = pool.submit(runs.slot_hot_cold)
        (figs_25, dens_25, _, _), (it, cref) = a.result()
        hot_cold = b.result()
    figs = {"m40": hot_cold["m40"][0], "25": figs_25, "125": hot_cold["125"][0]}
    dens = [hot_cold["m40"][1], dens_25, hot_cold["125"][1]]
    mu_model = [charge_balance.density(i, charge_balance.q_ref(c)) for i, c in zip(it, cref)]
    stress = {name: figs[name].pop("stress") for name in NAMES if "stress" in figs[name]}
    for name in NAMES:
        for k, v in figs[name].items():
            print(f"{k}_{name} = {v:.6g}")
    if runs.stress_corner:
        for line in stress_lines(stress):
            print(line)
    lo, hi = x1_range(list(figs.values()))
    print(f"x1_min_v = {lo:.6g}")
    print(f"x1_max_v = {hi:.6g}")
    print(f"settle_clocks = {max(f['settle_clocks'] for f in figs.values())}")
    print(f"vcm_dev_mv = {max(f['vcm_dev_mv'] for f in figs.values()):.4g}")
    for name, d, m in zip(NAMES, dens, mu_model):
        print(f"density_{name} = {d:.6f}")
        print(f"model_{name} = {m:.6f}")
    print(f"rise_min = {rise_min(dens):.6f}")
    print(f"density_err = {abs(dens[1] - mu_model[1]):.6f}")
    print(f"modulator_share_c = {share_c(dens[1], mu_model[1], mu_model[0], mu_model[2], TEMPS[0], TEMPS[2]):.4f}")
    cell = {}
    for name in ("m40", "125"):
        for k, v in hot_cold[name][2].items():
            print(f"cell_{k} = {v:.5f}")
        cell[name] = hot_cold[name][2][f"q_err_pct_{name}"]
    print(f"cell_q_err_pct = {cell_x1.worst(cell.values()):.5f}")
    return 0


if __name__ == "__main__":
    spice.command_main(main)
