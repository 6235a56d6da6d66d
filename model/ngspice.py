import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STOPPED = re.compile(r"\d+\s*:\s*condition met: stop\b", re.I)
TRANSIENT_OP = re.compile(r"transient op", re.I)
FAILED = re.compile(r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*doAnalyses:)", re.I)


class SimulationError(RuntimeError):
    pass


# HEADER
def header_text(path, seed=None):
    """The corner's header; with a seed, the same header with device mismatch drawn from that seed."""
    if not path or not Path(path).is_file():
        raise SimulationError(f"no simulator header at {path!r} (SIGNOFF_HEADER)")
    text = Path(path).read_text()
    if seed is None:
        return text
    text, switches = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?mi)^(\.options?\b.*\bseed\s*=\s*)\d+", rf"\g<1>{int(seed)}", text)
    if switches != 1 or seeds != 1:
        raise SimulationError("the header has no single mismatch switch and seed to set for a sample")
    return text


# DECK
def compose(deck, header, netlist, params):
    """Title line, corner header, the cells under test, parameters, then the deck's body."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    for line in lines[1:]:
        if re.match(r"\s*\.(include|lib)\b", line, re.I):
            raise SimulationError(f"{deck} must take its cells from the netlist, not from '{line.strip()}'")
    if not netlist or not Path(netlist).is_file():
        raise SimulationError(f"no cell netlist at {netlist!r} (SIGNOFF_NETLIST)")
    settings = [f".param {name}={value:.6g}" for name, value in params.items()]
    return "\n".join([lines[0], header, f".include {Path(netlist).resolve()}", *settings, *lines[1:]]) + "\n"


def parse_figures(text):
    """Every 'name = number' line of a log; a name printed twice with two values is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in figures and figures[name] != value:
            raise SimulationError(f"{name} is printed twice, as {figures[name]} and {value}")
        figures[name] = value
    return figures


def check_log(text):
    """Raises on an error line or an operating point that fell back to a transient one.

    A met stop condition is followed by one doAnalyses line. It says "pause requested", or repeats the
    last error that the solver recovered from in a step it was cutting, so that line alone is let through.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    for k, line in enumerate(lines):
        if k and STOPPED.search(lines[k - 1]) and re.match(r"\s*doAnalyses:", line, re.I):
            continue
        if FAILED.match(line):
            raise SimulationError(f"ngspice: {line.strip()}")
    if TRANSIENT_OP.search(text):
        raise SimulationError("the operating point failed and ngspice fell back to a transient one")


# RUN
def run(deck, folder, params, seed=None, header=None, netlist=None):
    """Runs a block deck at the corner in SIGNOFF_HEADER on the cells in SIGNOFF_NETLIST.

    Returns the printed figures and the run's folder. A run that ngspice ends with an error, or
    whose log cannot be read, raises SimulationError.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    return execute(compose(deck, header_text(header, seed), netlist, params), folder)


def execute(text, folder):
    """Writes the deck into its folder, runs ngspice there and returns the figures and the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {folder}")
    check_log(text)
    return parse_figures(text), folder


def need(figures, names, where):
    """The named figures, or SimulationError naming the first that is missing or not finite."""
    values = []
    for name in names:
        if name not in figures:
            raise SimulationError(f"{where}: no {name} printed")
        if not np.isfinite(figures[name]):
            raise SimulationError(f"{where}: {name} is {figures[name]}")
        values.append(figures[name])
    return values


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as columns by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns under {len(names)} names")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


# PROJECT BENCHES
def expand(path, listed, root):
    """A project deck's lines, with each circuits/ include inlined unless it holds a listed cell."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        included = Path(root) / match.group(1)
        if included.stem.lower() in listed:
            continue
        if not included.is_file():
            raise SimulationError(f"{path} includes {included}, which does not exist")
        lines.extend(expand(included, listed, root))
    return lines


def run_bench(deck, folder, params, root, header=None, netlist=None):
    """Runs one of the project's benches as signoff would: its cells from the netlist, the rest inlined."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise SimulationError(f"no cell netlist at {netlist!r} (SIGNOFF_NETLIST)")
    listed = {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    lines = expand(deck, listed, root)
    settings = [f".param {name}={value:.6g}" for name, value in params.items()]
    text = "\n".join([lines[0], header_text(header), f".include {Path(netlist).resolve()}", *settings, *lines[1:]])
    return execute(text + "\n", folder)
