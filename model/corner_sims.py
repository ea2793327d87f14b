"""Block simulations at the corner that the model takes its parameters from.

- The PTAT cell's terminal current I_T(T): erita_ptat with VP at the corner's supply and
  VN at VCM (the first integrator's virtual ground), one operating point per temperature.
- C_ref(T): DAC1's cap_cmim, of the size erita_top gives it, from a 1 MHz AC run.
Both run in one ngspice deck built on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
import re

import numpy as np

from . import design, spice

TOP = spice.ROOT / "spice" / "erita_top.spice"


def dac1_size(top_path=TOP):
    """(w, l) of DAC1's capacitor, read from its instance in erita_top."""
    text = top_path.read_text()
    m = re.search(r"^XDAC1\b.*$", text, re.M | re.I)
    if not m:
        raise spice.SimError(f"no XDAC1 instance in {top_path}")
    line = m.group(0)
    w = re.search(r"\bcw=([\d.]+)u\b", line)
    l = re.search(r"\bcl=([\d.]+)u\b", line)
    if not (w and l):
        raise spice.SimError(f"XDAC1 has no cw=..u cl=..u: {line}")
    return float(w.group(1)), float(l.group(1))


def body(temps, vdd_expr="{vdd}", vn=design.VCM):
    """Deck body: I_T and C_ref at each temperature, printed as it_<k> and cref_<k>."""
    w, l = dac1_size()
    lines = [
        f"XCELL vp vn 0 erita_ptat",
        f"VP vp 0 {vdd_expr}",
        f"VN vn 0 {vn:g}",
        f"XCREF ct 0 cap_cmim w={w:g}u l={l:g}u",
        "VCT ct 0 dc 0 ac 1",
        ".control",
    ]
    for k, t in enumerate(temps):
        lines += [f"option temp={t:g}", "op",
                  # current into VN flows out of the cell: I_T = i(VN) (into the source's + node)
                  f"let it_{k} = i(VN)", f'echo "it_{k} = $&it_{k}"',
                  "ac lin 1 1e6 1e6",
                  f"let cref_{k} = mag(i(VCT))/(2*pi*1e6)", f'echo "cref_{k} = $&cref_{k}"']
    lines.append(".endc")
    return "\n".join(lines)


def run(env, folder, temps, name="corner_sims"):
    """I_T (A) and C_ref (F) at each temperature, simulated at the corner of env."""
    header = open(env["SIGNOFF_HEADER"]).read()
    netlist = open(env["SIGNOFF_NETLIST"]).read()
    deck = spice.build_deck("* Erita: cell current and reference capacitor at the corner",
                            header, netlist, body(temps))
    figs = spice.figures(spice.run(deck, folder, name, timeout_s=600))
    it = np.array(spice.need(figs, *[f"it_{k}" for k in range(len(temps))]))
    cref = np.array(spice.need(figs, *[f"cref_{k}" for k in range(len(temps))]))
    if np.any(it <= 0):
        raise spice.SimError(f"cell current not positive: {it}")
    return it, cref
