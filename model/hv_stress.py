"""Device stress: the largest terminal voltages of every device over whole-circuit runs (DR-6).

The whole-circuit runs of modulator_temps write every circuit node (binary rawfiles, `.save
nointernals`): the power-up (powerup.raw) and the clocked run (modulator.raw). This module
flattens the deck that was simulated (and the files it includes) down to the kit's devices, maps
each device's terminals to the saved nodes, and gives the largest magnitude of each terminal
voltage over the runs:
  hv_vgs_max, hv_vgd_max, hv_vds_max, hv_vgb_max   sg13_hv_nmos and sg13_hv_pmos (V)
  npn_vce_max                                      the largest collector-emitter voltage of npn13G2 (V)
  lv_vgs_max                                       sg13_lv MOS (the BS shifter and its load)
  node_min_v                                       the lowest voltage of any saved node against VSS
                                                   (a junction to the substrate forward-biases below it)
with the device (or node) and the time that set each. Gate-source and gate-drain are taken as
the netlist names the terminals (d g s b); a switch's two sides appear in both. A device whose
node was not saved, a rawfile that is garbled, or a run that stopped before its end is an error.
"""
import re
from pathlib import Path

import numpy as np

from .spice import SimError

HV_MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
LV_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
NPN = {"npn13g2"}
# the kit's passives: no rating is checked on them here
PASSIVE = {"rppd", "rhigh", "rsil", "cap_cmim", "cparasitic"}
MOS_PINS = ("d", "g", "s", "b")
NPN_PINS = ("c", "b", "e", "bn")
GROUND = {"0", "gnd"}
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
       "p": 1e-12, "f": 1e-15}


# ---- netlist --------------------------------------------------------------------------------
def logical_lines(path, seen=None, follow=True):
    """The deck's lines with continuations joined, comments dropped, lower case, and local
    .include files read in place (.lib calls are the kit's models and are left out); with
    follow=False the .include lines are dropped instead."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise SimError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise SimError(f"netlist {path} not found")
    out = []
    for raw in path.read_text(errors="replace").splitlines():
        line = re.split(r"\s[;$]\s|;", raw, maxsplit=1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise SimError(f"{path}: continuation line with nothing before it")
            more = s[1:].strip()
            out[-1] += " " + (more if out[-1].startswith((".include", ".inc ")) else more.lower())
            continue
        # an include's file name keeps its case (a checkout's path may hold capitals)
        out.append(s if s.lower().startswith((".include", ".inc ")) else s.lower())
    lines = []
    for s in out:
        if s.lower().startswith((".include", ".inc ")):
            if not follow:
                continue
            name = s.split(None, 1)[1].strip().strip("'\"")
            inc = Path(name) if Path(name).is_absolute() else path.parent / name
            lines += logical_lines(inc, seen)
        else:
            lines.append(s)
    return lines


def parse(lines):
    """(definitions, top): each .subckt (nested ones too) by name as (ports, body lines), and
    the lines outside every .subckt. A .control section is left out."""
    defs, top, stack, in_control = {}, [], [], False
    for s in lines:
        word = s.split()[0]
        if word == ".control":
            in_control = True
            continue
        if word == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if word == ".subckt":
            tok = s.split()
            if len(tok) < 2:
                raise SimError(f"garbled .subckt line: {s}")
            ports = [t for t in tok[2:] if "=" not in t]
            stack.append((tok[1], ports, []))
            continue
        if word == ".ends":
            if not stack:
                raise SimError(".ends without .subckt")
            name, ports, body = stack.pop()
            if name in defs:
                raise SimError(f"subcircuit {name} defined twice")
            defs[name] = (ports, body)
            continue
        (stack[-1][2] if stack else top).append(s)
    if stack:
        raise SimError(f"subcircuit {stack[-1][0]} has no .ends")
    return defs, top


def instance(line):
    """(name, nodes, subcircuit) of an X line; parameters (key=value) are dropped."""
    tok = line.replace(" = ", "=").split()
    plain = []
    for t in tok[1:]:
        if "=" in t:
            break
        plain.append(t)
    if len(plain) < 2:
        raise SimError(f"garbled instance line: {line}")
    return tok[0], plain[:-1], plain[-1]


def flatten(defs, top):
    """Every kit device under the top level as (kind, path, {pin: node}), with nodes named as
    ngspice names them (instance path, a dot, the local name; ground is '0')."""
    devices = []

    def expand(lines, path, nodemap, depth):
        if depth > 20:
            raise SimError(f"subcircuits nested too deep at {path}")
        for s in lines:
            c = s[0]
            if c == ".":
                continue
            if c in "mq":
                raise SimError(f"a bare device the stress check can't classify: {s}")
            if c != "x":
                continue
            name, nodes, sub = instance(s)
            full = f"{path}.{name}" if path else name

            def node(n):
                if n in GROUND:
                    return "0"
                if n in nodemap:
                    return nodemap[n]
                return f"{path}.{n}" if path else n

            actual = [node(n) for n in nodes]
            if sub in HV_MOS or sub in LV_MOS or sub in NPN:
                pins = MOS_PINS if sub not in NPN else NPN_PINS
                if len(actual) != len(pins):
                    raise SimError(f"{full}: {sub} needs {len(pins)} nodes, has {len(actual)}")
                kind = "hv" if sub in HV_MOS else "lv" if sub in LV_MOS else "npn"
                devices.append((kind, full, dict(zip(pins, actual))))
            elif sub in defs:
                ports, body = defs[sub]
                if len(ports) != len(actual):
                    raise SimError(f"{full}: {sub} has {len(ports)} ports, given {len(actual)}")
                expand(body, full, dict(zip(ports, actual)), depth + 1)
            elif sub not in PASSIVE:
                raise SimError(f"{full}: unknown subcircuit {sub}")

    expand(top, "", {}, 0)
    return devices


def devices_of(deck, follow=True):
    return flatten(*parse(logical_lines(deck, follow=follow)))


def tran_stop(deck):
    """The stop time (s) of the deck's .tran line."""
    for s in logical_lines(deck):
        if s.startswith(".tran"):
            tok = s.split()
            if len(tok) < 3:
                raise SimError(f"garbled .tran line: {s}")
            return number(tok[2])
    raise SimError(f"{deck}: no .tran line")


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not m:
        raise SimError(f"not a number: {text}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


# ---- rawfile --------------------------------------------------------------------------------
def read_raw(path):
    """A binary ngspice rawfile (one real plot): (names, data[points, variables])."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"rawfile {path} not found")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise SimError(f"{path}: not a binary rawfile")
    head = blob[:mark].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for l in head:
        if in_vars:
            tok = l.split()
            if len(tok) < 3:
                raise SimError(f"{path}: garbled variable line {l!r}")
            if int(tok[0]) != len(names):
                raise SimError(f"{path}: variables out of order at {l!r}")
            names.append(tok[1].lower())
        elif l.startswith("Variables:"):
            in_vars = True
        elif ":" in l:
            k, v = l.split(":", 1)
            fields[k.strip()] = v.strip()
    try:
        nvar = int(fields["No. Variables"])
        npts = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimError(f"{path}: header lacks the variable or point count")
    if fields.get("Flags", "").split() != ["real"]:
        raise SimError(f"{path}: only a real plot can be read (flags {fields.get('Flags')!r})")
    if nvar != len(names) or not names or names[0] != "time":
        raise SimError(f"{path}: {len(names)} variables listed, header says {nvar}, first "
                       f"{names[:1]}")
    payload = blob[mark + len(b"Binary:\n"):]
    if len(payload) != 8 * nvar * npts:
        raise SimError(f"{path}: {len(payload)} bytes of data, expected {8 * nvar * npts}")
    data = np.frombuffer(payload, dtype="<f8").reshape(npts, nvar)
    if npts < 2 or not np.all(np.isfinite(data)):
        raise SimError(f"{path}: too few points or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimError(f"{path}: time does not increase")
    return names, data


# ---- stress ---------------------------------------------------------------------------------
class Worst:
    """The largest value seen, with the device and time that set it; each device's own largest
    is kept too, for the runners-up."""

    def __init__(self, name, unit="V"):
        self.name, self.unit = name, unit
        self.value, self.device, self.pins, self.time = None, None, None, None
        self.each = {}

    def see(self, values, t, device, pins):
        k = int(np.argmax(values))
        self.each[device] = max(self.each.get(device, -np.inf), float(values[k]))
        if self.value is None or values[k] > self.value:
            self.value, self.device, self.pins, self.time = float(values[k]), device, pins, float(t[k])

    def runners_up(self, n=3):
        """The next n devices by their own largest value, after the one that set the figure."""
        order = sorted(self.each.items(), key=lambda kv: -kv[1])
        return [kv for kv in order if kv[0] != self.device][:n]


def stress(devices, names, data):
    """The Worst of each figure over the devices, from node voltages in data (time first)."""
    col = {n: i for i, n in enumerate(names)}
    t = data[:, 0]
    zero = np.zeros_like(t)

    def v(node):
        if node == "0":
            return zero
        key = f"v({node})"
        if key not in col:
            raise SimError(f"node {node} was not saved")
        return data[:, col[key]]

    figs = {k: Worst(k) for k in ("hv_vgs_max", "hv_vgd_max", "hv_vds_max", "hv_vgb_max",
                                  "npn_vce_max", "lv_vgs_max")}
    counts = {"hv": 0, "lv": 0, "npn": 0}
    for kind, path, pins in devices:
        counts[kind] += 1
        if kind in ("hv", "lv"):
            d, g, s, b = (v(pins[p]) for p in MOS_PINS)
            if kind == "hv":
                figs["hv_vgs_max"].see(np.abs(g - s), t, path, "g-s")
                figs["hv_vgd_max"].see(np.abs(g - d), t, path, "g-d")
                figs["hv_vds_max"].see(np.abs(d - s), t, path, "d-s")
                figs["hv_vgb_max"].see(np.abs(g - b), t, path, "g-b")
            else:
                figs["lv_vgs_max"].see(np.maximum(np.abs(g - s), np.abs(g - d)), t, path, "g-s/d")
        else:
            figs["npn_vce_max"].see(v(pins["c"]) - v(pins["e"]), t, path, "c-e")
    if counts["hv"] == 0 or counts["npn"] == 0:
        raise SimError(f"the netlist has {counts['hv']} HV MOS and {counts['npn']} npn: not the circuit")
    return figs, counts


def node_min(names, data):
    """(lowest voltage, node, time) over every node voltage v(...) in data (time first)."""
    cols = [i for i, n in enumerate(names) if n.startswith("v(") and n.endswith(")")]
    if not cols:
        raise SimError("no node voltage in the run")
    block = data[:, cols]
    k = np.unravel_index(int(np.argmin(block)), block.shape)
    return float(block[k]), names[cols[k[1]]][2:-1], float(data[k[0], 0])


def report(figs, counts, low=None):
    """The figure lines and a note line for each (no '=' in a note); low is node_min's answer."""
    lines = [f"note: {counts['hv']} HV MOS, {counts['lv']} LV MOS, {counts['npn']} npn checked"]
    for w in figs.values():
        if w.value is None:
            continue
        lines.append(f"{w.name} = {w.value:.4f}")
        lines.append(f"note: {w.name} {w.value:.4f} V on {w.device} ({w.pins}) at {w.time * 1e6:.4f} us")
        nxt = ", ".join(f"{d} {v:.4f} V" for d, v in w.runners_up())
        if nxt:
            lines.append(f"note: {w.name} next: {nxt}")
    if low is not None:
        value, node, time = low
        lines.append(f"node_min_v = {value:.4f}")
        lines.append(f"note: node_min_v {value:.4f} V on {node} at {time * 1e6:.4f} us")
    return lines


def merge(a, b):
    """The larger of two Worst records of one figure (None where neither saw a value); the
    devices' own largest values are merged for the runners-up."""
    if a.value is None or (b.value is not None and b.value > a.value):
        a, b = b, a
    for dev, v in b.each.items():
        a.each[dev] = max(a.each.get(dev, -np.inf), v)
    return a


def of_runs(runs):
    """Stress over several runs of one circuit: runs is a list of (deck, rawfile, stop), stop the
    time (s) the run must reach. Returns (figs, counts, low) as stress and node_min give them,
    the worst over the runs; each run's rawfile is read in turn."""
    figs, counts, low = None, None, None
    for deck, raw, stop in runs:
        names, data = read_raw(raw)
        if abs(data[-1, 0] - stop) > 1e-3 * stop:
            raise SimError(f"{raw}: the run ends at {data[-1, 0]:.4e} s, not at {stop:.4e} s")
        f, c = stress(devices_of(deck), names, data)
        m = node_min(names, data)
        del data
        if figs is None:
            figs, counts, low = f, c, m
            continue
        if c != counts:
            raise SimError(f"{deck}: {c} devices, the run before had {counts}")
        figs = {k: merge(figs[k], f[k]) for k in figs}
        low = min(low, m)
    if figs is None:
        raise SimError("no run to take the stress from")
    return figs, counts, low
