"""Whole-circuit runs: a coarse power-up, then the clocked deck from its state (R-16).

A transient's step ceiling holds for its whole run, so a supply ramp simulated at the clocked
0.5 ns ceiling costs as many points as clocked time. The power-up (benches/powerup.sp: supplies
from zero under RST, CLK low, 5 ns ceiling) ends in the circuit's held state; its last node
voltages become nodesets (state.inc) from which the clocked deck's operating point is solved by
Newton, with the supplies up, RST high and CLK low. A clocked run whose operating point needed
ngspice's transient fallback, or a power-up that wrote no state, is an error.
"""
import re
from pathlib import Path

from . import spice
from . import hv_stress
from .hv_stress import devices_of

POWERUP = spice.ROOT / "benches" / "powerup.sp"
MODULATOR = spice.ROOT / "benches" / "modulator.sp"
TIMEOUT_POWERUP_S = 900
_IC = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.I)
# ngspice's words when the operating point fell back to a transient from zero (tool notes)
_FALLBACK = re.compile(r"transient op started|source stepping failed", re.I)


def nodesets(ic_text, keep=None):
    """ngspice's wrnodev file (.ic v(node) = value lines) as .nodeset lines, one a node; with
    keep, only the nodes in it.

    Comment lines are passed over; any other line that is not an .ic of one node, a value that
    is not a finite number, a node given twice or no node at all raises."""
    out, seen = [], set()
    for line in ic_text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = _IC.match(s)
        if not m:
            raise spice.SimError(f"power-up state: garbled line: {s[:60]}")
        node, value = m.group(1).lower(), m.group(2)
        if not spice._NUMBER.fullmatch(value):
            raise spice.SimError(f"power-up state: {node} has no number: {value}")
        v = float(value)
        if not abs(v) < 100:
            raise spice.SimError(f"power-up state: {node} at {v} V")
        if node in seen:
            raise spice.SimError(f"power-up state: {node} given twice")
        seen.add(node)
        if keep is not None and node not in keep:
            continue
        out.append(f".nodeset v({node})={v:.9g}")
    if not out:
        raise spice.SimError("power-up state: no node voltages")
    return "\n".join(out) + "\n"


GATE_MOS = 8            # a subcircuit of at most this many MOS and nothing else is a logic gate


def gate_internal(deck):
    """The nodes inside logic gates: local to an instance of a subcircuit made of MOS alone, at
    most GATE_MOS of them (a NAND stack's middle node, a slow edge's source node). Such a node
    holds no state of its own; with every input low, a stack's middle node floats, and the
    power-up leaves it wherever the ramp's coupling put it."""
    defs, top = hv_stress.parse(hv_stress.logical_lines(deck))
    gates = set()
    for name, (_, body) in defs.items():
        subs = [hv_stress.instance(l)[2] for l in body if l[0] == "x"]
        if (subs and len(subs) == len(body) and len(subs) <= GATE_MOS
                and all(t in hv_stress.HV_MOS | hv_stress.LV_MOS for t in subs)):
            gates.add(name)
    out = set()

    def walk(lines, path):
        for l in lines:
            if l[0] != "x":
                continue
            name, _, sub = hv_stress.instance(l)
            full = f"{path}.{name}" if path else name
            if sub in gates:
                ports, body = defs[sub]
                local = {n for b in body for n in hv_stress.instance(b)[1]} - set(ports)
                out.update(f"{full}.{n}" for n in local if n not in hv_stress.GROUND)
            elif sub in defs:
                walk(defs[sub][1], full)

    walk(top, "")
    return out


def transistor_nodes(deck):
    """The nodes that a transistor of the deck touches, named as ngspice names them, less the
    nodes inside logic gates.

    The nodesets go on these alone: a node between passives only is fixed by the linear network
    around it, and KLU refuses a nodeset on some of them (between two r3_cmc resistors, such as
    the bias divider's tap) with "the needed element doesn't exist in the matrix". A gate's
    middle node, left floating by the power-up at a value that leakage alone sets at DC (1.39 V
    against 0.035 V in a flop's NAND3 stack), made Newton fail at fast, 25 C (design notes)."""
    nodes = {n for _, _, pins in devices_of(deck) for n in pins.values()} - gate_internal(deck)
    if not nodes:
        raise spice.SimError(f"{deck}: no transistor")
    return nodes


def start_powerup(header, netlist, folder, temp_c, deck=POWERUP):
    """Start a power-up deck (its run writes powerup.ic by wrnodev) in folder at temp_c;
    finish it with end_powerup."""
    deck = spice.build_deck(f"* Erita power-up at {temp_c:g} C", header, netlist,
                            spice.bench_body(deck), temp_c=temp_c)
    return spice.start(deck, folder, "powerup")


def end_powerup(proc, folder):
    """Wait for the power-up run and write its state as nodesets into folder/state.inc."""
    spice.finish(proc, TIMEOUT_POWERUP_S)
    ic = Path(folder) / "powerup.ic"
    if not ic.is_file():
        raise spice.SimError(f"the power-up run wrote no state ({ic})")
    text = nodesets(ic.read_text(errors="replace"), transistor_nodes(Path(folder) / "powerup.sp"))
    (Path(folder) / "state.inc").write_text("* the power-up run's last state (model/whole.py)\n" + text)


def clocked_body(body, counted, settle, stress=False):
    """The clocked deck's body with its clock counts set (its one .param counted= line) and,
    with stress, every node kept for the device-stress figures (its one .param stress= line)."""
    lines = body.splitlines()
    marks = [i for i, l in enumerate(lines) if re.match(r"^\.param\s+stress=[01]\s*$", l.strip(), re.I)]
    if len(marks) != 1:
        raise spice.SimError(f"the clocked deck has {len(marks)} '.param stress=' lines, expected one")
    lines[marks[0]] = f".param stress={1 if stress else 0}"
    hits = [i for i, l in enumerate(lines) if re.match(r"^\.param\s+counted=\d+\s+settle=\d+\s*$", l.strip(), re.I)]
    if len(hits) != 1:
        raise spice.SimError(f"the clocked deck has {len(hits)} '.param counted= settle=' lines, expected one")
    if int(counted) != counted or counted < 1 or int(settle) != settle or settle < 0:
        raise ValueError("counted must be a positive and settle a non-negative whole number")
    lines[hits[0]] = f".param counted={int(counted)} settle={int(settle)}"
    return "\n".join(lines)


def check_start(log_text, where="the clocked run"):
    """A clocked run whose operating point fell back to a transient is an error (R-5)."""
    bad = [l.strip() for l in log_text.splitlines() if _FALLBACK.search(l)]
    if bad:
        raise spice.SimError(f"{where}: its operating point was not found from the power-up "
                             f"state ({bad[0]})")


def start_clocked(header, netlist, folder, temp_c, counted, settle, deck=MODULATOR, stress=False):
    """Start the clocked deck in folder (where state.inc is) at temp_c."""
    body = clocked_body(spice.bench_body(deck), counted, settle, stress)
    text = spice.build_deck(f"* Erita modulator at {temp_c:g} C, {counted} counted clocks", header,
                            netlist, body, temp_c=temp_c)
    return spice.start(text, folder, "modulator")


def end_clocked(proc, folder, timeout_s):
    """Wait for the clocked run; its standard output, with the start checked."""
    out = spice.finish(proc, timeout_s)
    err = Path(folder) / "modulator.err"
    check_start(out + "\n" + (err.read_text(errors="replace") if err.is_file() else ""))
    return out


def run(header, netlist, folder, temp_c, counted, settle, timeout_s, stress=False):
    """Power-up, then the clocked deck, one after the other in folder: the clocked output. With
    stress the clocked run also writes every node to modulator.raw (the power-up run always
    writes powerup.raw)."""
    folder = Path(folder)
    end_powerup(start_powerup(header, netlist, folder, temp_c), folder)
    return end_clocked(start_clocked(header, netlist, folder, temp_c, counted, settle,
                                     stress=stress), folder, timeout_s)


def run_deck(header, netlist, folder, temp_c, deck, name, timeout_s, powerup=POWERUP):
    """A power-up (deck powerup), then the clocked deck `deck` from its state in folder, run as
    NAME.sp; its standard output, with the start checked."""
    folder = Path(folder)
    end_powerup(start_powerup(header, netlist, folder, temp_c, deck=powerup), folder)
    text = spice.build_deck(f"* Erita {name} at {temp_c:g} C", header, netlist,
                            spice.bench_body(deck), temp_c=temp_c)
    out = spice.finish(spice.start(text, folder, name), timeout_s)
    err = folder / f"{name}.err"
    check_start(out + "\n" + (err.read_text(errors="replace") if err.is_file() else ""),
                f"the {name} run")
    return out

