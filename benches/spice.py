"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# One error for a failed simulation and a failed measurement, so every bench stops the same way.
BenchError = MeasureError
STALL = "Timestep too small"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# CORNER

def corner():
    """The corner that signoff set for this run."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not started by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "res_scale": float(os.environ.get("SIGNOFF_RES_SCALE", "1")),
        "cap_scale": float(os.environ.get("SIGNOFF_CAP_SCALE", "1")),
        "wire_scale": float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")),
    }


def osdi_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is unset, so the BSIM-CMG model can't be found")
    path = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


# DECKS

def deck_text(title, body, run, levels=()):
    """A whole deck: globals, header, cells, the levels above, then the bench body.

    The globals come first because a later .param wins in ngspice: a wire_scale that signoff
    writes into the header must override the default of 1.
    """
    lines = [
        title,
        f".include {SPICE / 'globals.sp'}",
        f".include {run['header']}",
        f".include {run['netlist']}",
    ]
    lines += [f".include {SPICE / (level + '.sp')}" for level in levels]
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def seeded(text, seed):
    """The deck with its seed ahead of the header, because ngspice keeps the first seed option it reads."""
    first, rest = text.split("\n", 1)
    return f"{first}\n.option seed={int(seed)}\n{rest}"


def write_spiceinit(folder):
    """The folder's .spiceinit, replaced whole.

    Threads of one bench run decks in one folder side by side. Writing the file in place lets an
    ngspice starting meanwhile read it empty and run without the OSDI models, so the text goes to
    a file of the thread's own and is renamed over the old one.
    """
    text = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" f"osdi {osdi_path()}\n"
    target = Path(folder) / ".spiceinit"
    try:
        if target.read_text() == text:
            return target
    except FileNotFoundError:
        pass
    staged = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    staged.write_text(text)
    os.replace(staged, target)
    return target


def run_deck(name, text, folder, timeout_s=None):
    """Run one deck in its own folder with one ngspice thread and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout_s
        )
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran past {timeout_s} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for line in output.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line or STALL in line:
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck}")
    return output


def transient(step, stop, waves, probes):
    """Deck lines for a trapezoidal transient held to a maximum step, writing probes to waves."""
    return f""".options method=trap
.tran {step:.4g} {stop:.9g} 0 {step:.4g}
.control
run
wrdata {waves} {probes}
.endc"""


# STEP LADDER

def stalled(log):
    """True when an ngspice log shows the solver giving up on a time point."""
    log = Path(log)
    return log.is_file() and STALL in log.read_text()


class StepLadder:
    """Maximum time steps tried in order, the coarsest first.

    A deck that stalls runs again at the next step, and that step then holds for every later deck
    of the run: a corner that stalls once tends to stall again, and a stall can come late in a deck.
    The stalled log is kept beside the deck as NAME.stalled.log.
    """

    def __init__(self, steps):
        steps = tuple(float(step) for step in steps)
        if not steps or any(step <= 0 for step in steps) or any(b >= a for a, b in zip(steps, steps[1:])):
            raise BenchError("a step ladder needs positive steps in falling order")
        self.steps = steps
        self.level = 0
        self.stalls = []
        self.runs = {step: 0 for step in steps}
        self.last = None

    @property
    def step(self):
        return self.steps[self.level]

    def run(self, name, folder, attempt, first=None):
        """attempt(step) runs deck name in folder; on a stall the next step is tried.

        first, one of the ladder's steps, starts this deck there even when the ladder has fallen below.
        """
        level = self.level
        if first is not None:
            if first not in self.steps:
                raise BenchError(f"step {first:.3g} s is not on the ladder")
            level = self.steps.index(first)
        while True:
            step = self.steps[level]
            try:
                result = attempt(step)
            except BenchError:
                log = Path(folder) / f"{name}.log"
                if level + 1 == len(self.steps) or not stalled(log):
                    raise
                log.replace(log.with_name(f"{name}.stalled.log"))
                self.stalls.append(f"{name} at {step * 1e12:.3g} ps")
                level += 1
                self.level = max(self.level, level)
                continue
            self.runs[step] += 1
            self.last = step
            return result


# FILTER VALUES

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FILTER_PARTS = ("r1", "c1", "c2", "r3", "c3")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def filter_values(text, res_scale=1.0, cap_scale=1.0):
    """R1, C1, C2, R3 and C3 from the parameters on the lpf cell's .subckt line, at the corner's scales."""
    line = next((line for line in text.splitlines() if re.match(r"\s*\.subckt\s+lpf\s", line, re.IGNORECASE)), None)
    if line is None:
        raise BenchError("the netlist has no lpf subcircuit")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
    missing = [name for name in FILTER_PARTS if name not in values]
    if missing:
        raise BenchError("the lpf subcircuit lacks " + ", ".join(missing))
    return {name: spice_number(values[name]) * (res_scale if name.startswith("r") else cap_scale)
            for name in FILTER_PARTS}


# RESULTS

def cpu_minutes(own_seconds=0.0):
    """CPU minutes of the simulators this bench ran, plus its own seconds where given."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (children.ru_utime + children.ru_stime + own_seconds) / 60


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def measures(output, names):
    """Values of .meas lines; a missing or failed one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", output, re.MULTILINE | re.IGNORECASE)
        failed = re.search(rf"^\s*{re.escape(name)}\s*=?\s*failed", output, re.MULTILINE | re.IGNORECASE)
        if failed or not found:
            raise BenchError(f"measure {name} is missing or failed")
        values[name] = float(found[-1])
    return values


def read_wrdata(path, columns):
    """Columns written by 'wrdata' (x, y pairs), as one time axis and the named signals."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}")
    if data.shape[1] != 2 * len(columns):
        raise BenchError(f"{path} has {data.shape[1]} columns, {2 * len(columns)} expected")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds too few or non-finite points")
    time = data[:, 0]
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def report(figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise BenchError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}")
