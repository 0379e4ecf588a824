# ==============================================================================
# runner.py   ngspice batch runner with strict error checks
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")

# signoff heads each extracted cell of a run's cells.spice with its extractor:
# Magic, or the project for the merged netlists of make pex
EXTRACTED_CELL = re.compile(r"^\*\s*(\w+), extracted by (?:Magic|the project)$", re.MULTILINE)

# leaf cells of the amplifier, in the order of its top level
CELLS = ("arita_bias", "arita_gm_in", "arita_tank_bias", "arita_tank", "arita_tank_lin", "arita_loads",
         "arita_gm_mid", "arita_buffer")

# Lines that void a run. A failed measure keeps its old value in ngspice, so
# it is treated as an error too. A failed gmin stepping is not listed because
# ngspice goes on to true gmin and source stepping, and only the last failing
# is fatal.
ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\b.*failed", re.IGNORECASE),
    re.compile(r"out of interval", re.IGNORECASE),
    re.compile(r"failed to", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


def check_log(text):
    """Raise on the first line that marks a failed simulation."""
    for line in text.splitlines():
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"ngspice: {line.strip()}")


def parse_figures(text):
    """Figures printed as 'name = number'; a non-numeric value is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if value != value:
                raise SimulationError(f"figure {match.group(1)} is nan")
            figures[match.group(1)] = value
    return figures


def run_deck(deck_text, workdir, name, expect=(), timeout_s=3600):
    """Run one batch deck and return its figures, raising on any failure."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)

    env = dict(os.environ)
    env.setdefault("OMP_NUM_THREADS", "1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=workdir, env=env, capture_output=True, text=True, timeout=timeout_s,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out") from error

    text = result.stdout + "\n" + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(text)

    figures = parse_figures(text)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(f"{name}: missing figures {', '.join(missing)}, see {log}")
    return figures


def read_wrdata(path, columns, complex_values=False, min_rows=2):
    """Read an ngspice wrdata file of `columns` vectors into x and y arrays.

    Complex vectors come as three columns each (x, real, imaginary), and
    every one of their x columns must be the same.
    """
    import numpy as np

    path = Path(path)
    stride = 3 if complex_values else 2
    if not path.exists():
        raise SimulationError(f"missing output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled output {path}: {error}") from error
    if data.shape[0] < min_rows or data.shape[1] != stride * columns:
        raise SimulationError(f"output {path} has shape {data.shape}, expected {stride * columns} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"output {path} holds non-finite values")
    x = data[:, 0]
    if not complex_values:
        return x, data[:, 1::2]
    for column in range(1, columns):
        if not np.allclose(data[:, 3 * column], x):
            raise SimulationError(f"output {path} has mismatched x columns")
    return x, data[:, 1::3] + 1j * data[:, 2::3]
