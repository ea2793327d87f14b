"""Command bench reset_cases: the loop after RST that follows a TM change and a clock gap (R-13, R-21).

A power-up run, then benches/reset_cases.sp from its state (model/whole.py) on $SIGNOFF_HEADER
and $SIGNOFF_NETLIST at the corner's temperature. Over 16 clocks from each of the two later
falls of RST (model/after_reset.py, after_fall):
  tm_x1_min_v, tm_x1_max_v, tm_settle_clocks, tm_vcm_dev_mv       after the TM change
  gap_x1_min_v, gap_x1_max_v, gap_settle_clocks, gap_vcm_dev_mv   after the clock gap
  x1_min_v, x1_max_v, settle_clocks, vcm_dev_mv                   the worse of the two
settle_clocks is the clock after the fall from which V1 and V2 stay inside the OTAs' output
window (0.5 to 2.4 V). The first code after these resets, from the decimator and the model
continuing from this run's bits, is not built yet.
"""
from pathlib import Path

from . import after_reset, design, spice, whole

DECK = spice.ROOT / "benches" / "reset_cases.sp"
FALLS = {"tm": 7.75e-6, "gap": 21.1e-6}  # s, RST's falls after the TM change and the clock gap
CLOCKS = 16
T_STOP = 29.1e-6
TIMEOUT_S = 3600


def worst(cases):
    """The worse of the cases' figures: lowest X1, highest X1, settle clocks and VCM move."""
    if not cases:
        raise ValueError("no case")
    v = list(cases.values())
    return {"x1_min_v": min(c["x1_min_v"] for c in v), "x1_max_v": max(c["x1_max_v"] for c in v),
            "settle_clocks": max(c["settle_clocks"] for c in v),
            "vcm_dev_mv": max(c["vcm_dev_mv"] for c in v)}


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    temp_c = float(env["SIGNOFF_TEMP"])
    whole.run_deck(header, netlist, folder, temp_c, DECK, "reset_cases", TIMEOUT_S)
    waves = after_reset.read_run(folder)
    if abs(waves[0][-1] - T_STOP) > 1e-3 * T_STOP:
        raise spice.SimError(f"the run ends at {waves[0][-1]:.4e} s, not at {T_STOP:.4e} s")
    cases = {name: after_reset.after_fall(*waves, t_fall, design.T_CLK, CLOCKS)
             for name, t_fall in FALLS.items()}
    for name, figs in cases.items():
        for k, v in figs.items():
            print(f"{name}_{k} = {v:.6g}")
    for k, v in worst(cases).items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    spice.command_main(main)
