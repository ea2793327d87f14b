"""Block simulations at the corner that the model takes its parameters from.

- The PTAT cell's terminal current I_T(T): erita_ptat with VP at the corner's supply and
  VN at VCM (the first integrator's virtual ground), one operating point per temperature.
- C_ref(T): DAC1's cap_cmim, of the size erita_top gives it, from a 1 MHz AC run.
Both run in one ngspice deck built on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
import re

import numpy as np

from . import charge_balance, design, spice

TOP = spice.ROOT / "spice" / "erita_top.spice"
PTAT = spice.ROOT / "spice" / "erita_ptat.spice"
STATE_TOL = 0.35    # wider than the cell's mismatch spread (sigma ~6 %, untrimmed gain); off is -90 %
CMIM_F_PER_UM2 = 1.5e-15
CREF_TOL = 0.25     # wider than the kit's cmim corners (+-10 %); an open or doubled C_ref is out

# Initial guess for the DC solver only (the cell's wanted state, from its own benches); every
# solution is then checked against the design value with R measured on a replica.
NODESET = (".nodeset v(xcell.vb)=1.1 v(xcell.vc)=2.0 v(xcell.c1)=1.1 v(xcell.c8)=1.1 "
           "v(xcell.e8)=0.5 v(xcell.ga)={vdd-0.77} v(xcell.outb)={vdd-0.75} "
           "v(xcell.gf)={vdd-0.75} v(xcell.sa)={vdd-0.16} v(xcell.sb)={vdd-0.16}")


def cell_r_size(path=PTAT):
    """(w, l, b) of the cell's PTAT resistor XR (rppd), read from erita_ptat: w and l in um, b bends."""
    m = re.search(r"^XR\s+\S+\s+\S+\s+\S+\s+rppd\b.*$", path.read_text(), re.M | re.I)
    if not m:
        raise spice.SimError(f"no rppd XR in {path}")
    w = re.search(r"\bw=([\d.]+)u\b", m.group(0))
    l = re.search(r"\bl=([\d.]+)u\b", m.group(0))
    b = re.search(r"\bb=(\d+)\b", m.group(0))
    if not (w and l and b):
        raise spice.SimError(f"XR has no w=..u l=..u b=..: {m.group(0)}")
    return float(w.group(1)), float(l.group(1)), int(b.group(1))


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
    rw, rl, rb = cell_r_size()
    lines = [
        f"XCELL vp vn 0 erita_ptat",
        # replica of the cell's R with its own ~0.5 uA, for the design value I_T(T)
        "IRR 0 rr dc 0.5u",
        f"XRR rr 0 0 rppd w={rw:g}u l={rl:g}u b={rb}",
        NODESET,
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
                  f"let rr_{k} = v(rr)/0.5e-6", f'echo "rr_{k} = $&rr_{k}"',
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
    rr = np.array(spice.need(figs, *[f"rr_{k}" for k in range(len(temps))]))
    check_state(temps, it, rr)
    check_cref(temps, cref, *dac1_size())
    return it, cref


def check_state(temps, it, r_ohm, tol=STATE_TOL):
    """Every I_T within tol of 3*nf*(kT/q)*ln8/R(T): a cell stuck off or latched fails."""
    design_i = np.array([charge_balance.ptat_design_current(t, r) for t, r in zip(temps, r_ohm)])
    rel = np.asarray(it) / design_i - 1.0
    bad = np.where(~(np.abs(rel) <= tol))[0]
    if bad.size:
        k = bad[0]
        raise spice.SimError(f"cell current {it[k]:.4g} A at {temps[k]:g} C is {100 * rel[k]:+.1f} % "
                             f"from its design value {design_i[k]:.4g} A: not the wanted state")


def check_cref(temps, cref, w_um, l_um, tol=CREF_TOL):
    """Every C_ref within tol of the cmim's 1.5 fF/um2 times DAC1's area: an open, missing or
    mis-sized capacitor fails."""
    nominal = CMIM_F_PER_UM2 * w_um * l_um
    rel = np.asarray(cref, dtype=float) / nominal - 1.0
    bad = np.where(~(np.abs(rel) <= tol))[0]
    if bad.size:
        k = bad[0]
        raise spice.SimError(f"C_ref {cref[k]:.4g} F at {temps[k]:g} C is {100 * rel[k]:+.1f} % from "
                             f"{nominal:.4g} F (cmim {w_um:g} x {l_um:g} um)")
