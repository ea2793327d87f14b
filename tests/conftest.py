import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
CASES = Path(__file__).resolve().parent / "cases"

from model import spice  # noqa: E402


def control_section(bench):
    """The .control ... .endc section of benches/BENCH.sp, verbatim."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    m = re.search(r"^\.control\s*$.*?^\.endc\s*$", text, re.M | re.S | re.I)
    if not m:
        raise AssertionError(f"benches/{bench}.sp has no .control section")
    return m.group(0)


def edit(text, old, new):
    """text with the one line old replaced by new (old must be there)."""
    lines = text.splitlines()
    if lines.count(old) != 1:
        raise AssertionError(f"expected the line {old!r} once")
    return "\n".join(new if l == old else l for l in lines) + "\n"


class Run:
    """One ngspice run: its output, figures and 'error:' lines."""

    def __init__(self, proc):
        self.rc = proc.returncode
        self.out = proc.stdout
        self.err = proc.stderr
        self.figures = spice.figures(proc.stdout)
        self.errors = [l.strip() for l in proc.stdout.splitlines() if l.strip().startswith("error:")]


def run_control(bench, circuit, folder):
    """benches/BENCH.sp's .control section on circuit (a netlist with its title line), ngspice -b
    on one thread in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = circuit.rstrip() + "\n" + control_section(bench) + "\n.end\n"
    (folder / "deck.sp").write_text(deck)
    # the time-out only guards against a hang; the runs take well under a second
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    return Run(proc)


def joined_lines(text):
    """A netlist's lines with each '+' continuation joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(text, kinds="Xx"):
    """{NAME: tokens} of a netlist's element lines whose name starts with one of kinds
    (continuations joined, upper case)."""
    return {l.split()[0].upper(): l.upper().split() for l in joined_lines(text)
            if re.match(rf"[{kinds}]\w*\s", l)}
