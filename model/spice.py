"""Running ngspice from a command bench, and reading what it prints.

signoff runs a command bench once per corner and sample with $SIGNOFF_HEADER (models,
corner, seed, .temp, .param vdd/vddd) and $SIGNOFF_NETLIST (the listed cells). The
decks built here include both; a simulation that fails, or a figure that is missing or
garbled, raises, so the command exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# A figure's line: a name, "=", then one whitespace-delimited value (meas may add "from= ...").
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*(\S+)")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                    r"|no such (?:vector|subcircuit)|unknown subckt|could not find", re.I)


class SimError(RuntimeError):
    pass


def signoff_env():
    """The variables signoff sets for a command bench; any missing one is an error."""
    keys = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD",
            "SIGNOFF_CORNER"]
    missing = [k for k in keys if not os.environ.get(k)]
    if missing:
        raise SimError("not run by signoff: missing " + ", ".join(missing))
    env = {k: os.environ[k] for k in keys}
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[k]).is_file():
            raise SimError(f"{k} names no file: {env[k]}")
    return env


def header_at(header_text, temp_c=None):
    """The header with its .temp line set to temp_c (exactly one .temp line expected)."""
    lines = header_text.splitlines()
    idx = [i for i, l in enumerate(lines) if l.strip().lower().startswith(".temp")]
    if len(idx) != 1:
        raise SimError(f"header has {len(idx)} .temp lines, expected one")
    if temp_c is not None:
        lines[idx[0]] = f".temp {float(temp_c):g}"
    return "\n".join(lines) + "\n"


def expand_root(text):
    """Replace $ROOT by the project's root, as signoff does for plain decks."""
    return text.replace("$ROOT", str(ROOT))


def build_deck(title, header_text, netlist_text, body, temp_c=None):
    """A whole deck: title, header (at temp_c), the cells, then the bench body."""
    return (f"{title}\n" + header_at(header_text, temp_c) + "* cells\n" + netlist_text.rstrip()
            + "\n* bench\n" + expand_root(body).rstrip() + "\n.end\n")


def bench_body(deck_path):
    """A plain deck without its title line and its .end, for use inside a built deck."""
    lines = Path(deck_path).read_text().splitlines()[1:]
    return "\n".join(l for l in lines if l.strip().lower() != ".end")


def start(deck_text, folder, name, cmd=("ngspice", "-b")):
    """Write the deck and start ngspice in batch mode; returns the process.

    Its standard output goes to NAME.log and its standard error to NAME.err: ngspice writes
    notes such as "Starting dynamic gmin stepping" to standard error, and one file for both
    would let such a note split a figure's line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    err = folder / f"{name}.err"
    deck.write_text(deck_text)
    fh, fe = open(log, "w"), open(err, "w")
    proc = subprocess.Popen([*cmd, deck.name], cwd=folder, stdout=fh, stderr=fe)
    proc._erita_log = (fh, fe, log, err)
    return proc


def finish(proc, timeout_s):
    """Wait for ngspice; a time-out, a non-zero exit or an error line in either stream raises.
    Returns the standard output, where the figures are."""
    fh, fe, log, err = proc._erita_log
    try:
        rc = proc.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.wait()
        fh.close()
        fe.close()
        raise SimError(f"ngspice timed out after {timeout_s} s: {log}")
    fh.close()
    fe.close()
    text = log.read_text(errors="replace")
    check_log(err.read_text(errors="replace"), str(err), rc)
    check_log(text, str(log), rc)
    return text


def check_log(text, where="ngspice", rc=0):
    if rc != 0:
        raise SimError(f"{where}: ngspice exited {rc}")
    bad = [l for l in text.splitlines() if _ERROR.search(l)]
    if bad:
        raise SimError(f"{where}: " + bad[0].strip())


def run(deck_text, folder, name, timeout_s=600, cmd=("ngspice", "-b")):
    return finish(start(deck_text, folder, name, cmd), timeout_s)


def figures(text):
    """Every 'name = value' line of a log, as a dict (a later line overrides).

    A value that is not one whole number ("1.2.3", "1.2V", "nan") is kept as NaN, so that
    need() fails on it rather than reading a part of it."""
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            value = m.group(2)
            out[m.group(1)] = float(value) if _NUMBER.fullmatch(value) else float("nan")
    return out


def need(figs, *names):
    """The named figures, each finite; a missing one raises."""
    vals = []
    for n in names:
        if n not in figs:
            raise SimError(f"figure {n} missing from the simulation's output")
        v = figs[n]
        if v != v or v in (float("inf"), float("-inf")):
            raise SimError(f"figure {n} is garbled or not finite")
        vals.append(v)
    return vals


def read_wrdata(path):
    """Columns of an ngspice 'wrdata' file (pairs of x, y per vector) as a list of rows."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise SimError(f"{path}: garbled line: {line[:60]}")
    if not rows:
        raise SimError(f"{path}: no data")
    n = len(rows[0])
    if any(len(r) != n for r in rows):
        raise SimError(f"{path}: rows of unequal length")
    return rows


def env_number(environ, name, default):
    """A finite number from environ[name] (a signoff --at parameter), default where unset."""
    text = environ.get(name, str(default))
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {text!r}")
    return value


def command_main(main):
    """Run a command bench's main(): its return code, or on a failed simulation, a missing or
    garbled figure or file an "error:" line and exit status 1 (signoff reports no figure)."""
    try:
        sys.exit(main())
    except (SimError, ValueError, OSError) as e:
        print(f"error: {e}")
        sys.exit(1)
