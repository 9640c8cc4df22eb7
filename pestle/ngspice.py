"""ngspice runs and the files they write."""

import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|\bfatal\b|simulation\(s\) aborted|timestep too small"
                   r"|mismatched XSPICE/co-simulator", re.I)
# The Icarus shim of d_cosim prints this when ngspice rejects a time point that
# the logic had already passed. The logic is not rolled back and sees no new
# edge, so the message costs a few picoseconds of event time and is counted.
SHIM_REVERSAL = re.compile(r"^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote something unreadable."""


def run(deck, log_name=None):
    """Run one deck in its own folder and return the log; raise on any error."""
    deck = Path(deck)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (deck.parent / (log_name or deck.stem + ".log")).write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited with {proc.returncode} on {deck}")
    bad = [line for line in log.splitlines() if ERROR.search(line) and not SHIM_REVERSAL.match(line)]
    if bad:
        raise SimulationError(f"{deck}: {bad[0].strip()}")
    return log


def shim_reversals(log):
    """Number of time reversals that the Icarus shim reported."""
    return sum(1 for line in log.splitlines() if SHIM_REVERSAL.match(line))


def figures(log):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns time and the named columns as arrays. A missing file, a missing
    column, a short or non-numeric row or a time axis that goes backwards
    raises SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: too few lines")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise SimulationError(f"{path}: no header line")
    index = {name.lower(): column for column, name in enumerate(header)}
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise SimulationError(f"{path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the header")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time goes backwards")
    table = {"time": time}
    for name in names:
        column = index.get(name.lower())
        if column is None:
            raise SimulationError(f"{path}: no column {name}")
        table[name] = data[:, column]
    return table
