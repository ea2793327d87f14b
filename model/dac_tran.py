"""Command bench dac_tran: DAC1's and C_s2's charge per clock in the whole modulator, at -40 C,
at 125 C and at the corner's own temperature, and DAC1's charge drift from -40 to 125 C.

At each temperature, one after the other, benches/dac_tran.sp runs twice on $SIGNOFF_HEADER's
corner and $SIGNOFF_NETLIST: with powerup=1, the supplies ramp from zero under RST with CLK low
(model/whole.py writes its last state as nodesets, state.inc); with powerup=0, the clocked run
starts from that state by Newton (a fallback to ngspice's transient operating point is an error,
R-5) and stops at the loop's first turn. Each temperature's figures are printed with the suffix
_m40, _125 (and _25 at typical); under the plain names the worst of them (the larger in size for
a two-sided limit, the smaller tp_fall_ns, the larger settle_ppm), and
    q_drift_pct = q_err_pct(125 C) - q_err_pct(-40 C),
DAC1's charge error drift, which the 0/100 C trim cannot remove (R-15). The step ceiling is the
deck's 0.5 ns; a finer one for a check by hand: `signoff sim ... dac_tran --at ceiling_ns=0.25` (SIGNOFF_CEILING_NS).
"""
import os
import re
from pathlib import Path

from . import design, spice, whole

DECK = spice.ROOT / "benches" / "dac_tran.sp"
TEMPS = ((-40.0, "m40"), (125.0, "125"))
TIMEOUT_S = 1800            # one clocked run: about 10 s a clock, at most 40 clocks
CEILING_NS = 0.5            # the deck's; coarser stopped at fast with "timestep too small"
# the row figures and how the worse of two temperatures is chosen
WORST = {"q_err_pct": "size", "q_idle_fc": "size", "q2_err_pct": "size", "tp_fall_ns": "min",
         "settle_ppm": "max"}
# printed per temperature only
MORE = ("q_pc", "q_ideal_pc", "q_integ_pc", "q_err_integ_pct", "cref_pf", "cs2_pf", "cint1_pf",
        "i_cell_ua", "r_cell_kohm", "r_cell_post_kohm", "turn_clock")
_PARAM = re.compile(r"^\.param\s+powerup=0\s+tck0=(\S+)\s+trst=(\S+)[ \t]*$", re.I | re.M)
_TRAN = re.compile(r"^\.tran\s+0\.5n\s+(\S+)\s+0\s+0\.5n[ \t]*$", re.I | re.M)


def _one(pattern, text, what):
    hits = list(pattern.finditer(text))
    if len(hits) != 1:
        raise spice.SimError(f"{DECK.name}: {len(hits)} {what} lines, expected one")
    return hits[0]


def check_times(text):
    """The deck's CLK start and RST fall must be model/design.py's (the whole-circuit start)."""
    m = _one(_PARAM, text, "'.param powerup=0 tck0= trst='")
    tck0, trst = (spice_number(v) for v in m.groups())
    if abs(tck0 - design.T_CLK_START) > 1e-12 or abs(trst - design.T_RST) > 1e-12:
        raise spice.SimError(f"{DECK.name}: tck0 {tck0:g} s and trst {trst:g} s, model/design.py "
                             f"has {design.T_CLK_START:g} s and {design.T_RST:g} s")


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munp]?)", text.lower())
    if not m:
        raise spice.SimError(f"not a number: {text}")
    return float(m.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[m.group(2)]


def powerup_deck(text):
    """The deck with powerup=1: the same circuit, its sources ramped from zero, no clock."""
    m = _one(_PARAM, text, "'.param powerup=0 tck0= trst='")
    line = m.group(0)
    return text.replace(line, line.replace("powerup=0", "powerup=1", 1), 1)


def with_ceiling(text, ceiling_ns):
    """The deck with its .tran step and ceiling set to ceiling_ns (0.5 ns as written)."""
    if not (0 < ceiling_ns <= CEILING_NS):
        raise ValueError(f"step ceiling {ceiling_ns} ns: 0 < ceiling <= {CEILING_NS} ns")
    m = _one(_TRAN, text, "'.tran 0.5n STOP 0 0.5n'")
    return text.replace(m.group(0), f".tran {ceiling_ns:g}n {m.group(1)} 0 {ceiling_ns:g}n", 1)


def ceiling_from(environ):
    """The step ceiling in ns: SIGNOFF_CEILING_NS where set, else the deck's; never coarser."""
    value = spice.env_number(environ, "SIGNOFF_CEILING_NS", CEILING_NS)
    if not (0 < value <= CEILING_NS):
        raise ValueError(f"SIGNOFF_CEILING_NS {value:g}: 0 < ceiling <= {CEILING_NS} ns")
    return value


def worse(rule, a, b):
    """The worse of two temperatures' values of a figure: 'size' the larger magnitude (sign
    kept), 'min' the smaller, 'max' the larger. A value that is not finite raises."""
    for v in (a, b):
        if not isinstance(v, (int, float)) or v != v or v in (float("inf"), float("-inf")):
            raise ValueError(f"not a finite figure: {v!r}")
    if rule == "size":
        return a if abs(a) >= abs(b) else b
    if rule == "min":
        return min(a, b)
    if rule == "max":
        return max(a, b)
    raise ValueError(f"unknown rule {rule!r}")


def temps_for(corner_temp):
    """(temperature, tag) of the runs: -40 and 125 C, and the corner's own temperature between
    them where it is neither (typical: 25 C), so that no row loses its corner's temperature."""
    temps = list(TEMPS)
    if corner_temp not in [t for t, _ in TEMPS]:
        temps.insert(1, (corner_temp, f"{corner_temp:g}".replace("-", "m")))
    return temps


def combine(per_temp, temps=TEMPS):
    """[(name, value)] to print from {tag: {figure: value}} of the temperatures: each figure
    with its suffix, the worst over the temperatures under the plain name, and q_drift_pct
    (125 C less -40 C)."""
    if set(per_temp) != {tag for _, tag in temps}:
        raise ValueError(f"figures for {sorted(per_temp)}, expected {[t for _, t in temps]}")
    out = []
    for _, tag in temps:
        figs = per_temp[tag]
        vals = spice.need(figs, *WORST, *MORE)
        out += [(f"{n}_{tag}", v) for n, v in zip((*WORST, *MORE), vals)]
    for name, rule in WORST.items():
        w = per_temp[temps[0][1]][name]
        for _, tag in temps[1:]:
            w = worse(rule, w, per_temp[tag][name])
        out.append((name, w))
    cold, hot = (per_temp[tag] for _, tag in TEMPS)
    out.append(("q_drift_pct", hot["q_err_pct"] - cold["q_err_pct"]))
    return out


def run_at(header, netlist, folder, temp_c, ceiling_ns=CEILING_NS):
    """Power-up, then the clocked deck, in folder at temp_c: the clocked run's figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    check_times(text)
    (folder / "state.inc").write_text("* no state: the power-up run starts from zero (uic)\n")
    pu = folder / "dac_powerup.sp"
    pu.write_text(powerup_deck(text))
    whole.end_powerup(whole.start_powerup(header, netlist, folder, temp_c, deck=pu), folder)
    body = with_ceiling(spice.bench_body(DECK), ceiling_ns)
    deck = spice.build_deck(f"* dac_tran at {temp_c:g} C", header, netlist, body, temp_c=temp_c)
    proc = spice.start(deck, folder, "dac_tran")
    out = spice.finish(proc, TIMEOUT_S)
    err = (folder / "dac_tran.err").read_text(errors="replace")
    whole.check_start(out + "\n" + err, where=f"dac_tran at {temp_c:g} C")
    return spice.figures(out)


def main():
    env = spice.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    ceiling = ceiling_from(os.environ)
    temps = temps_for(float(env["SIGNOFF_TEMP"]))
    per_temp = {}
    for temp_c, tag in temps:                       # one ngspice at a time
        per_temp[tag] = run_at(header, netlist, folder / tag, temp_c, ceiling)
    for name, value in combine(per_temp, temps):
        print(f"{name} = {value:.6g}")
    print(f"ceiling_ns = {ceiling:g}")
    return 0


if __name__ == "__main__":
    spice.command_main(main)
