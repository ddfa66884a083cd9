import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """A run that failed, or an output that can't be read."""


INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)

# ngspice goes on after these in batch mode, so the log is searched for them.
FAILURE_MARKS = (
    "error",
    "fatal",
    "aborted",
    "timestep too small",
    "singular matrix",
    "no such vector",
    "unknown subckt",
    "could not find",
)


# DECKS

def expand(path, root):
    """Text of a project file with its project includes written in place.

    Includes of cells/ are dropped, because the corner's netlist carries every
    cell, as signoff drops a deck's own copies of them.
    """
    lines = []
    for line in Path(root, path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = match.group(1)
            if not included.startswith("cells/"):
                lines.extend(expand(included, root).splitlines())
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def prepare(deck, root, header, netlist, folder):
    """Writes a runnable copy of a deck with the corner's header and netlist."""
    text = expand(deck, root)
    title, _, body = text.partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise SimulationError(f"{deck} has no title line")
    runnable = Path(folder, Path(deck).name)
    runnable.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return runnable


# CORNER

def corner_from(environment):
    """Project root, run folder, header, netlist, pad supply and temperature of a command bench's corner."""
    try:
        return (Path.cwd(), Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"],
                environment["SIGNOFF_NETLIST"], float(environment["SIGNOFF_VDD"]),
                float(environment["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the corner is not given ({error})") from error


# RUNS

def run(deck, folder, marker):
    """Runs one deck in batch mode on one thread and returns its log.

    The log must hold the marker line that the deck prints last and no line
    that reports a failure.
    """
    log = Path(folder, Path(deck).stem + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "-o", log.name, Path(deck).name],
        cwd=folder, env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
    )
    if not log.exists():
        raise SimulationError(f"{deck}: ngspice wrote no log (exit {result.returncode})")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if any(mark in lowered for mark in FAILURE_MARKS) and not lowered.startswith("warning"):
            raise SimulationError(f"{deck}: {line.strip()}")
    if not re.search(rf"^{re.escape(marker)}\s*=", text, re.MULTILINE):
        raise SimulationError(f"{deck}: the run ended before printing {marker}")
    return text


def run_all(decks, folder, workers=3):
    """Runs (deck, marker) pairs side by side, one thread each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, folder, marker) for deck, marker in decks]
        return [future.result() for future in futures]


# OUTPUTS

def figures(log):
    """Every 'name = number' line of a log."""
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise SimulationError(f"unreadable figure: {match.group(0)}") from error
    return values


def figure(log, name):
    values = figures(log)
    if name not in values:
        raise SimulationError(f"the log holds no {name}")
    value = values[name]
    if not np.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value


def bias_points(log):
    """Code, stack current in mA and gain in dB from the bias deck's lines (current in A)."""
    rows = []
    for line in log.splitlines():
        if line.startswith("bias_point "):
            fields = line.split()
            if len(fields) != 4:
                raise SimulationError(f"garbled bias line: {line}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise SimulationError(f"garbled bias line: {line}") from error
    if len(rows) != 64:
        raise SimulationError(f"the bias deck gave {len(rows)} codes of 64")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError("the bias deck gave a value that is not a number")
    if not np.array_equal(table[:, 0], np.arange(64)):
        raise SimulationError("the bias deck's codes are out of order")
    return table[:, 0].astype(int), table[:, 1]*1e3, table[:, 2]


def waveforms(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    with path.open() as handle:
        header = handle.readline().split()
        if header != ["time", *names]:
            raise SimulationError(f"{path.name} holds {header}, not time and {names}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path.name} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path.name} has {data.shape} values")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path.name} has a bad value or time step")
    return data[:, 0], [data[:, column + 1] for column in range(len(names))]
