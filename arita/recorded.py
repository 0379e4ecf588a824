# ==============================================================================
# recorded.py   Recorded signoff sim runs outside CI
# ==============================================================================

import json
import re
import subprocess
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from arita.runner import CELLS, EXTRACTED_CELL

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)=([-+]?(?:[0-9]*\.)?[0-9]+(?:[eE][-+]?[0-9]+)?)$")
RECORD_KEYS = {"name", "bench", "corner", "command", "date", "returncode", "netlist",
               "figures", "failure", "rows"}


class RecordError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Summary of one run
# ------------------------------------------------------------------------------

def summary_figures(text, bench, corner):
    """Figures of the bench's line in signoff sim's summary, or the reason it gave none.

    Returns (figures, failure). A line that is not a list of name=number pairs
    is a failure with that line's text, and so is a missing line.
    """
    prefix = f"{bench} {corner}"
    for line in text.splitlines():
        if not line.startswith(prefix) or ": " not in line:
            continue
        head, body = line.split(": ", 1)
        if head != prefix and not head.startswith(prefix + " "):
            continue
        figures = {}
        for item in body.split(", "):
            match = FIGURE.match(item.strip())
            if not match:
                return {}, body.strip()
            figures[match.group(1)] = float(match.group(2))
        return figures, None
    return {}, f"signoff sim printed no line for {bench} at {corner}"


def row_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith("row ")]


def drawn_cells(spec_folder):
    """Cells that a run simulated from their extraction.

    signoff names a run by its configuration's netlists, so the run's own
    cell files are read to tell which cells were extracted.
    """
    found = set()
    for path in spec_folder.glob("*/*/cells.spice"):
        found.update(EXTRACTED_CELL.findall(path.read_text()))
    return found


def netlist_words(kinds, drawn):
    """A run's netlist kinds in words that name its extracted cells."""
    if not drawn:
        return kinds
    if drawn >= set(CELLS):
        return {"extracted"}
    if drawn == {"arita_tank"}:
        return {f"{kind} with the extracted tank" for kind in kinds}
    return {f"{kind} with extracted {', '.join(sorted(drawn))}" for kind in kinds}


def netlists(values_csv):
    """Netlist kinds that signoff named for the bench's rows."""
    if not values_csv.exists():
        return set()
    kinds = set()
    lines = values_csv.read_text().splitlines()
    if not lines:
        return kinds
    header = lines[0].split(",")
    if "netlist" not in header:
        return kinds
    column = header.index("netlist")
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) > column and fields[column]:
            kinds.add(fields[column])
    return kinds


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run(name, config, bench, corner, out, expect, schematic=False, at=None, samples=0):
    """One signoff sim run of one bench at one corner, returned as a record.

    With samples, signoff runs the bench again on that many fixed-seed
    mismatch samples after the nominal run; the record holds the nominal one.
    """
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
               "-j", "1", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    for key, value in (at or {}).items():
        command += ["--at", f"{key}={value}"]

    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = result.stdout + "\n" + result.stderr
        returncode = result.returncode
    except OSError as error:
        text, returncode = f"signoff sim could not start: {error}", -1

    log = ROOT / f"{out}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)

    figures, failure = summary_figures(text, bench, corner)
    missing = [key for key in expect if key not in figures]
    if failure is None and missing:
        failure = f"missing figures {', '.join(missing)}"
    kinds = netlists(ROOT / out / "spec" / "values.csv")
    if schematic:
        kinds = {"schematic"}
    else:
        kinds = netlist_words(kinds, drawn_cells(ROOT / out / "spec"))
    return {
        "name": name,
        "bench": bench,
        "corner": corner,
        "command": " ".join(command),
        "date": date,
        "returncode": returncode,
        "netlist": "/".join(sorted(kinds)) if kinds else "unknown",
        "figures": figures,
        "failure": failure,
        "rows": row_lines(text),
    }


def failed_record(name, bench, corner, reason):
    """Record of a run that could not be started."""
    return {
        "name": name, "bench": bench, "corner": corner, "command": "not run",
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "returncode": -1, "netlist": "none", "figures": {}, "failure": reason, "rows": [],
    }


# ------------------------------------------------------------------------------
# Records on disk
# ------------------------------------------------------------------------------

def save(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


def load(path):
    """Read a record, failing on a missing file or any missing or mistyped key."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"missing run record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"garbled run record {path}: {error}") from error
    if not isinstance(record, dict):
        raise RecordError(f"garbled run record {path}: not a table")
    missing = RECORD_KEYS - set(record)
    if missing:
        raise RecordError(f"garbled run record {path}: no {', '.join(sorted(missing))}")
    if not isinstance(record["figures"], dict) or not isinstance(record["rows"], list):
        raise RecordError(f"garbled run record {path}: figures or rows mistyped")
    for key, value in record["figures"].items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RecordError(f"garbled run record {path}: figure {key} is not a number")
    if record["failure"] is not None and not isinstance(record["failure"], str):
        raise RecordError(f"garbled run record {path}: failure mistyped")
    return record


def corners(config):
    """Corners that a configuration file itself declares, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    return [corner for corner in data.get("corner", [])]


# ------------------------------------------------------------------------------
# Table text
# ------------------------------------------------------------------------------

def rst_table(header, rows):
    """reStructuredText grid table with columns sized to their text."""
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head_rule = rule.replace("-", "=")

    def line(row):
        return "|" + "|".join(f" {cell:<{width}} " for cell, width in zip(row, widths)) + "|"

    lines = [rule, line(cells[0]), head_rule]
    for row in cells[1:]:
        lines += [line(row), rule]
    return "\n".join(lines)


def paragraph(text):
    return textwrap.fill(text, width=78, break_on_hyphens=False, break_long_words=False)


def number(record, key, digits=2):
    """A figure of a record as text, or the reason it is absent."""
    if key in record["figures"]:
        return f"{record['figures'][key]:.{digits}f}"
    return "failed" if record["failure"] else "none"


def warn(text):
    print(text, file=sys.stderr)
