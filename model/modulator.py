"""Command bench modulator: the whole modulator on transistors at one temperature.

A power-up run, then the clocked deck (benches/modulator.sp) from its state (model/whole.py),
on $SIGNOFF_HEADER and $SIGNOFF_NETLIST. CI's run counts COUNTED_CI clocks, what the supply
current needs (its average over whole clocks); `make sim` counts the 2N = 256 of the
specification (--at counted=256, which sets SIGNOFF_COUNTED). Prints idd_ma (the average VDD
current over the counted clocks), X1's, V1's and V2's extremes there, the sinc2 density of the
counted bits (N = counted/2) and the number of ones.
"""
import os
from pathlib import Path

from . import bitstream, design, spice, whole

COUNTED_CI = 32         # 16 us: idd averaged over whole clocks of the running loop
TIMEOUT_S = 5400


def counted_clocks(environ):
    """The counted clocks: SIGNOFF_COUNTED where set, else COUNTED_CI; an even whole number."""
    n = spice.env_number(environ, "SIGNOFF_COUNTED", COUNTED_CI)
    if n != int(n) or n < 2 or int(n) % 2:
        raise ValueError(f"counted clocks must be an even whole number >= 2, got {n:g}")
    return int(n)


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not vddd > 0:
        raise spice.SimError("SIGNOFF_VDDD is not set")
    counted = counted_clocks(os.environ)
    out = whole.run(header, netlist, folder, float(env["SIGNOFF_TEMP"]), counted,
                    design.SETTLE_CLOCKS, TIMEOUT_S)
    figs = spice.figures(out)
    names = ("idd_ma", "x1_min_v", "x1_max_v", "v1_min_v", "v1_max_v", "v2_min_v", "v2_max_v",
             "time_points")
    for k, v in zip(names, spice.need(figs, *names)):
        print(f"{k} = {v:.6g}")
    dens, bits = bitstream.density_from_file(folder / "bs.txt", vddd, counted // 2)
    print(f"counted_clocks = {counted}")
    print(f"density = {dens:.6f}")
    print(f"ones = {int(bits.sum())}")
    return 0


if __name__ == "__main__":
    spice.command_main(main)
