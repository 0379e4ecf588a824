# ==============================================================================
# datasheet.py   Generated datasheet from the sign-off runs
# ==============================================================================

import argparse
import csv
import fnmatch
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from arita import measure, plots, post
from arita.recorded import ROOT, paragraph, rst_table
from arita.runner import SimulationError, parse_figures, read_wrdata

GENERATOR = "python3 -m arita.datasheet"

AMPLIFIER_CONFIG = "signoff/arita.toml"
TANK_CONFIG      = "signoff/arita_tank.toml"
PENDING          = "signoff/pending"
CELL_GDS         = "build/layout/{cell}.gds"
LAYOUT_VIEW      = "{cell}_layout.png"
DRAWN_TANK_WORDS = "schematic blocks with the extracted tank"

# Leaf cells in signal order, with their instances in the amplifier. Each one
# but the tank has its own configuration; the tank's is TANK_CONFIG.
CELLS = {
    "arita_bias":      1,
    "arita_gm_in":     1,
    "arita_tank":      1,
    "arita_tank_lin":  1,
    "arita_tank_bias": 2,
    "arita_loads":     1,
    "arita_gm_mid":    1,
    "arita_buffer":    1,
}
BLOCK_CONFIG = "signoff/{cell}.toml"

PLOTS = {
    "response":    "datasheet_response.png",
    "inductor_re": "datasheet_inductor_re.png",
    "compression": "datasheet_compression.png",
    "trim_codes":  "datasheet_trim_codes.png",
}

CODE_NAMES      = ("gm", "ca", "cb")
RE_GM_CODES     = (0, 7)
RE_BANK_CODE    = 0
COMPRESSION_RUN = "tt"

MODEL_FIGURES = (
    ("fc_mhz", "Centre after trim", "MHz"),
    ("bw_mhz", "-3 dB bandwidth", "MHz"),
    ("gain_db", "Midband gain", "dB"),
    ("noise_nv", "Input noise at 200 MHz", "nV/rtHz"),
    ("fc_untrimmed_mhz", "Centre at the nominal codes", "MHz"),
)
FIT_KEYS = (
    ("l_nh", "L (nH)"),
    ("rs_ohm", "Rs (ohm)"),
    ("rp_kohm", "Rp (kohm)"),
    ("cp_ff", "Cp (fF)"),
    ("f0_mhz", "f0 (MHz)"),
)
MODEL_KEYS = ("corner", "netlist", "codes", "nominal_codes", "fits", "figures", "gain_err_db",
              "mc_worst_err_pct", "response", "budget", "noise")

CODE_CELL    = re.compile(r"^([0-9]+)(?: \([0-9]+\))?$")
STRETCH_NOTE = re.compile(r"^stretch row ([a-z0-9_]+), ([a-z ]+?)(?: on the [a-z ]+)?(?::|$)")


class DatasheetError(ValueError):
    pass


def utc(timestamp):
    return datetime.fromtimestamp(timestamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def number(value, digits=2):
    return f"{value:.{digits}f}"


# ------------------------------------------------------------------------------
# Configuration and open items
# ------------------------------------------------------------------------------

def read_config(path):
    """Corners and rows of a configuration, with its included files first."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise DatasheetError(f"missing configuration {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"garbled configuration {path}: {error}") from error
    corners, rows = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = read_config(ROOT / include)
        corners += part["corners"]
        rows += part["rows"]
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    cells = list(dict.fromkeys(data.get("library", {}).get("cells", [])
                               + [cell["name"] for cell in data.get("cell", [])]))
    return {"name": data.get("name", path.stem), "path": path, "corners": corners, "rows": rows, "cells": cells}


def read_pending(path):
    """Open items as (key, reason) pairs, in file order."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"missing open items {path}")
    items = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {index}: {parts[0]} has no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def row_reasons(items, config_name, row):
    """Open items of a row: its NAME:spec:ROW key, and any row of the project's own whose reason names it."""
    word = re.compile(r"(?<![a-z0-9_])" + re.escape(row) + r"(?![a-z0-9_])")
    found = []
    for key, reason in items:
        parts = key.split(":")
        if len(parts) == 1 and word.search(reason):
            found.append((key, reason))
        elif (len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0])
                and fnmatch.fnmatchcase(row, parts[2])):
            found.append((key, reason))
    return found


# ------------------------------------------------------------------------------
# Sign-off runs
# ------------------------------------------------------------------------------

def read_table(path, what):
    """A JSON file holding one table, failing on a missing, garbled or other file."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"missing {what} {path}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"garbled {what} {path}: {error}") from error
    if not isinstance(table, dict):
        raise DatasheetError(f"garbled {what} {path}: not a table")
    return table


def read_report(path):
    """report.json, failing on a missing file or a missing verdict, spec check or inputs."""
    report = read_table(path, "sign-off report")
    for key, kind in (("name", str), ("verdict", str), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"garbled sign-off report {path}: no {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"sign-off report {path} has no spec check")
    for item in spec["items"]:
        if not (isinstance(item, dict) and isinstance(item.get("name"), str)
                and isinstance(item.get("status"), str) and isinstance(item.get("text"), str)):
            raise DatasheetError(f"garbled sign-off report {path}: spec item {item!r}")
    return report


def split_where(where, corners):
    """Corner and sample of a values.csv 'where' cell (tt, or tt sample 3)."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner:
            return corner, None
        match = re.fullmatch(re.escape(corner) + r"[ _]sample[ _]([0-9]+)", where)
        if match:
            return corner, int(match.group(1))
    raise DatasheetError(f"values.csv names an unknown corner {where!r}")


def read_values(path, corners):
    """Figures of each row as {row: {corner: [(sample, value)]}} and each row's netlist kinds."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"missing sign-off values {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not columns <= set(reader.fieldnames):
            raise DatasheetError(f"garbled sign-off values {path}: header {reader.fieldnames}")
        values, netlists = {}, {}
        for line, record in enumerate(reader, 2):
            corner, sample = split_where(record["where"], corners)
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path} line {line}: value {record['value']!r} is not a number") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {line}: value {record['value']!r} is not finite")
            values.setdefault(record["row"], {}).setdefault(corner, []).append((sample, value))
            netlists.setdefault(record["row"], set()).add(record["netlist"])
    return values, netlists


class SignoffRun:
    """One configuration's sign-off folder: report, values and run folders."""

    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.config = read_config(ROOT / config)
        self.config_path = config
        self.corners = [corner["name"] for corner in self.config["corners"]]
        self.report = read_report(self.folder / "report.json")
        self.values, self.netlists = read_values(self.folder / "spec" / "values.csv", self.corners)
        self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        self.stretch = stretch_notes(self.report["checks"]["spec"].get("notes", []))
        self.date = utc((self.folder / "report.json").stat().st_mtime)
        self.drawn = tuple(cell for cell in self.config["cells"]
                           if CELL_GDS.format(cell=cell) in self.report["inputs"])
        self.drawn_tank = "arita_tank" in self.drawn

    @property
    def command(self):
        release = " --release" if self.report.get("release") else ""
        return f"signoff run {self.config_path}{release}"

    def netlist(self, row):
        kinds = self.netlists.get(row)
        if not kinds:
            return "not measured"
        return "/".join(sorted(label(kind, self.drawn, self.config["cells"]) for kind in kinds))

    def figure(self, name):
        """A figure of the report, failing where the run did not give it."""
        value = self.report.get("figures", {}).get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise DatasheetError(f"{self.folder / 'report.json'} gives no figure {name}")
        return float(value)

    def bench_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"missing run folder {folder}")
        return folder


def stretch_notes(notes):
    """Status words of each stretch row, from the spec check's notes."""
    found = {}
    for note in notes:
        match = STRETCH_NOTE.match(note) if isinstance(note, str) else None
        if match:
            found[match.group(1)] = match.group(2)
    return found


def drawn_words(drawn, cells):
    """Netlist words for a run whose drawn cells are simulated from their extraction."""
    if not drawn:
        return "schematic"
    if set(drawn) >= set(cells):
        return "extracted"
    if set(drawn) == {"arita_tank"}:
        return DRAWN_TANK_WORDS
    return f"schematic blocks with extracted {', '.join(drawn)}"


# Words that signoff and the model records give a run's netlists: schematic
# while any cell is, configured for the amplifier's runs on its configured
# netlists, layout for a block's run on its drawn cells, and extracted where a
# model record's netlist holds any extraction.
NETLIST_KINDS = ("schematic", "extracted", "configured", "layout")


def label(kind, drawn, cells):
    """Netlist words for a run, from the cells that its configuration draws."""
    if kind in NETLIST_KINDS and drawn:
        return drawn_words(drawn, cells)
    return kind


def table_words(words):
    """Netlist words of the crossing and drift tables in this datasheet's terms."""
    return DRAWN_TANK_WORDS if words == "schematic with the extracted tank" else words


def command_figures(folder, keys):
    """Figures that a command bench printed in its command.log."""
    path = Path(folder) / "command.log"
    if not path.exists():
        raise DatasheetError(f"missing bench output {path}")
    try:
        figures = parse_figures(path.read_text())
    except (SimulationError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    figures = {key: value for key, value in figures.items() if math.isfinite(value)}
    missing = [key for key in keys if key not in figures]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

def read_model(path, corner):
    path = Path(path)
    record = read_table(path, f"model record (model bench at {corner})")

    def need(table, keys, where, kind=(int, float)):
        if not isinstance(table, dict):
            raise DatasheetError(f"model record {path}: {where} is not a table")
        missing = [key for key in keys if key not in table]
        if missing:
            raise DatasheetError(f"model record {path} lacks {', '.join(where + '.' + key for key in missing)}")
        for key in keys:
            if kind and (not isinstance(table[key], kind) or isinstance(table[key], bool)):
                raise DatasheetError(f"model record {path}: {where}.{key} is {table[key]!r}")

    need(record, MODEL_KEYS, "record", kind=None)
    if record["corner"] != corner:
        raise DatasheetError(f"model record {path} is for {record['corner']}, not {corner}")
    need(record["codes"], CODE_NAMES, "codes", kind=int)
    need(record["nominal_codes"], CODE_NAMES, "nominal_codes", kind=int)
    need(record["fits"], ("tank1", "tank2"), "fits", kind=dict)
    for tank in ("tank1", "tank2"):
        need(record["fits"][tank], [key for key, _ in FIT_KEYS], f"fits.{tank}")
    need(record["figures"], ("model", "transistor"), "figures", kind=dict)
    for side in ("model", "transistor"):
        need(record["figures"][side], [key for key, _, _ in MODEL_FIGURES], f"figures.{side}")
    need(record["response"], ("freq_hz", "model_db", "transistor_db"), "response", kind=list)
    vectors = [record["response"][key] for key in ("freq_hz", "model_db", "transistor_db")]
    if len({len(vector) for vector in vectors}) != 1 or len(vectors[0]) < 3:
        raise DatasheetError(f"model record {path}: response vectors differ in length or are too short")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for vector in vectors for value in vector):
        raise DatasheetError(f"model record {path}: response holds a value that is not a finite number")
    need(record, ("gain_err_db",), "record")
    if record["mc_worst_err_pct"] is not None or corner == "tt":
        need(record, ("mc_worst_err_pct",), "record")
    for key, words, fields in (("budget", "source", ("untrimmed_pct", "trimmed_pct")), ("noise", "part", ("nv",))):
        if not isinstance(record[key], list) or not record[key]:
            raise DatasheetError(f"model record {path}: {key} is empty or not a list")
        for index, entry in enumerate(record[key]):
            need(entry, (words,), f"{key}[{index}]", kind=str)
            need(entry, fields, f"{key}[{index}]")
    record["date"] = utc(path.stat().st_mtime)
    return record


def read_models(folder, corners):
    return {corner: read_model(Path(folder) / corner / "model.json", corner) for corner in corners}


# ------------------------------------------------------------------------------
# Generated tables of the recorded runs
# ------------------------------------------------------------------------------

def grid_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_section_table(path, title):
    """Header and rows of the first grid table under a section title."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"missing table {path}")
    lines = path.read_text().splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.strip() == title and index + 1 < len(lines)
                     and set(lines[index + 1].strip()) == {"="})
    except StopIteration as error:
        raise DatasheetError(f"{path} has no section {title!r}") from error
    table = []
    for line in lines[start + 2:]:
        if line.startswith(("+", "|")):
            table.append(line)
        elif table or (line.strip() and set(line.strip()) == {"="}):
            break
    rows = [grid_cells(line) for line in table if line.startswith("|")]
    if len(rows) < 2 or not any(set(line) <= {"+", "="} for line in table):
        raise DatasheetError(f"{path} section {title!r} holds no table")
    header = rows[0]
    for row in rows[1:]:
        if len(row) != len(header):
            raise DatasheetError(f"{path} section {title!r}: row {row[0]!r} does not fit the header")
    return header, rows[1:]


def column(header, name, path, title):
    if name not in header:
        raise DatasheetError(f"{path} section {title!r} has no column {name!r}")
    return header.index(name)


def date_span(path, title):
    header, rows = read_section_table(path, title)
    started = column(header, "Started", path, title)
    dates = sorted(row[started] for row in rows)
    return dates[0] if dates[0] == dates[-1] else f"{dates[0]} to {dates[-1]}"


def read_crossings(path):
    """Trim codes, centre and netlist at each crossing."""
    title = "2 Trim"
    header, rows = read_section_table(path, title)
    places = {name: column(header, name, path, title)
              for name in ("Crossing", "gm", "ca", "cb", "Centre", "Netlist")}
    crossings = {}
    for row in rows:
        codes = {}
        for name in CODE_NAMES:
            cell = row[places[name]]
            match = CODE_CELL.match(cell)
            if match:
                codes[name] = int(match.group(1))
            elif cell in ("failed", "none"):
                codes[name] = None
            else:
                raise DatasheetError(f"{path}: crossing {row[0]!r} has code {name} {cell!r}")
        crossings[row[places["Crossing"]]] = {"codes": codes, "centre": row[places["Centre"]],
                                              "netlist": table_words(row[places["Netlist"]])}
    return {"crossings": crossings, "dates": date_span(path, "8 Runs")}


def read_retrim(path):
    """Held-code excursion of every trim, the largest one and the re-trim statement."""
    title = "2 Excursion"
    header, rows = read_section_table(path, title)
    names = ("Setup", "Trim (C)", "Codes (gm, ca, cb)", "Excursion (%)", "Leaves +-2% after (K)")
    places = {name: column(header, name, path, title) for name in names}
    trims = [[row[places[name]] for name in names] for row in rows]
    largest = None
    for row in trims:
        try:
            value = float(row[3])
        except ValueError:
            largest = "not measured"
            break
        largest = value if largest is None else max(largest, value)
    return {"trims": trims, "largest": largest, "statement": section_text(path, "3 Re-trim"),
            "dates": date_span(path, "5 Commands"), "netlist": section_netlist(path, "1 Runs")}


def section_text(path, title):
    """Plain text of a section up to its first table or the next title."""
    lines = Path(path).read_text().splitlines()
    if title not in lines:
        raise DatasheetError(f"{path} has no section {title!r}")
    body = []
    following = lines[lines.index(title) + 2:] + [""]
    for line, after in zip(following, following[1:]):
        if line.startswith(("+", "|")) or (after.strip() and set(after.strip()) == {"="}):
            break
        body.append(line.strip())
    text = " ".join(word for word in body if word)
    if not text:
        raise DatasheetError(f"{path} section {title!r} is empty")
    return text


def section_netlist(path, title):
    """Netlist words of a generated table's run section ('Every figure is from the X netlist')."""
    lines = Path(path).read_text().splitlines()
    if title not in lines:
        raise DatasheetError(f"{path} has no section {title!r}")
    body = []
    for line in lines[lines.index(title) + 2:]:
        if line.strip() and set(line.strip()) == {"="}:
            break
        body.append(line.strip())
    match = re.search(r"Every figure is from the (.+?) netlist", " ".join(body))
    if not match:
        raise DatasheetError(f"{path} section {title!r} does not name its netlist")
    return table_words(match.group(1))


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def worst_corner(row, values):
    """Where a row's figure lies nearest to, or furthest past, its limit; None with no limit.

    values maps a corner to its (sample, value) pairs, and the answer names the
    sample too (tt sample 8). A tie goes to the corner listed first.
    """
    low, high = row.get("min"), row.get("max")
    if (low is None and high is None) or not values:
        return None

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    places = [(corner, sample, value) for corner in values for sample, value in values[corner]]
    corner, sample, _ = min(places, key=lambda place: margin(place[2]))
    return corner if sample is None else f"{corner} sample {sample}"


def figure_text(figures):
    numbers = [value for _, value in figures]
    if len(numbers) == 1:
        return number(numbers[0])
    return f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} samples)"


def row_status(run, row, values):
    name = row["name"]
    if row.get("stretch"):
        if name not in run.stretch:
            raise DatasheetError(f"{run.folder / 'report.json'} has no stretch note for row {name}")
        return f"stretch, {run.stretch[name]}"
    if name not in run.items:
        raise DatasheetError(f"{run.folder / 'report.json'} has no spec item for row {name}")
    item = run.items[name]
    if item["status"] == "pass":
        if not values:
            raise DatasheetError(f"row {name} passed in {run.folder / 'report.json'} "
                                 f"but values.csv gives no figure for it")
        return "met"
    return "unmet" if values else "unmet, not measured"


def row_corners(row, run):
    """Corners at which a row is set; a mismatch row without a list holds at the typical corner."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [corner["name"] for corner in run.config["corners"] if corner["process"] == "tt"]
    return run.corners


def spec_rows(runs, pending):
    """Each row of both configurations with its figures, worst corner and status."""
    table = []
    for run in runs:
        stray = sorted(set(run.values) - {row["name"] for row in run.config["rows"]})
        if stray:
            raise DatasheetError(f"values.csv of {run.folder} gives rows that {run.config_path} does not list: "
                                 f"{', '.join(stray)}")
        for row in run.config["rows"]:
            name = row["name"]
            values = run.values.get(name, {})
            set_at = row_corners(row, run)
            unknown = [corner for corner in values if corner not in set_at]
            if unknown:
                raise DatasheetError(f"values.csv of {run.folder} gives {name} at {', '.join(unknown)}, "
                                     "where the row is not set")
            table.append({
                "config": run.config["name"],
                "name": name,
                "about": row.get("about", name),
                "unit": row.get("unit", ""),
                "limit": limit_text(row),
                "cells": {corner: (figure_text(values[corner]) if corner in values else
                                   "not measured" if corner in set_at else "")
                          for corner in run.corners},
                "worst": worst_corner(row, values),
                "status": row_status(run, row, values),
                "netlist": run.netlist(name),
                "reasons": row_reasons(pending, run.config["name"], name),
            })
    return table


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def inductor_curves(tank_run):
    curves = {}
    for corner in tank_run.corners:
        folder = tank_run.bench_folder("tank_re", corner)
        for code in RE_GM_CODES:
            try:
                freq, re_ohm = read_wrdata(folder / f"tank_re_gm{code}.txt", 1)
            except SimulationError as error:
                raise DatasheetError(str(error)) from error
            curves[(corner, code)] = (freq, re_ohm[:, 0])
    return curves


def compression_points(amplifier_run):
    folder = amplifier_run.bench_folder("p1db", COMPRESSION_RUN)
    try:
        amplitude_in, amplitude_out, _ = post.compression_curve(folder)
        point = measure.compression_point(amplitude_in, amplitude_out)
    except (SimulationError, measure.MeasurementError) as error:
        raise DatasheetError(f"compression records in {folder}: {error}") from error
    return amplitude_in, amplitude_out, point


def compression_codes(amplifier_run):
    """The codes that the p1db bench's own trim search found."""
    folder = amplifier_run.bench_folder("p1db", COMPRESSION_RUN)
    figures = command_figures(folder, [f"{name}_code" for name in CODE_NAMES])
    return ", ".join(f"{name} {int(figures[f'{name}_code'])}" for name in CODE_NAMES)


def signoff_codes(amplifier_run):
    codes = {}
    for corner in amplifier_run.corners:
        figures = command_figures(amplifier_run.bench_folder("trim", corner),
                                  [f"{name}_code" for name in CODE_NAMES] + ["fc_mhz"])
        codes[corner] = {"codes": {name: int(figures[f"{name}_code"]) for name in CODE_NAMES},
                         "centre": number(figures["fc_mhz"])}
    return codes


def draw_plots(folder, models, amplifier_run, tank_run, codes, crossings):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plots.response({corner: (record["response"]["freq_hz"], record["response"]["model_db"],
                             record["response"]["transistor_db"]) for corner, record in models.items()},
                   folder / PLOTS["response"])
    plots.inductor_re(inductor_curves(tank_run), folder / PLOTS["inductor_re"])
    amplitude_in, amplitude_out, point = compression_points(amplifier_run)
    plots.compression(amplitude_in, amplitude_out, point, folder / PLOTS["compression"])
    every = {corner: entry["codes"] for corner, entry in codes.items()}
    every.update({name: entry["codes"] for name, entry in crossings["crossings"].items()})
    plots.trim_codes(every, len(codes), folder / PLOTS["trim_codes"])
    return point


def layout_date(path):
    """Date of the layout view's last commit, or of the file where git cannot tell."""
    try:
        result = subprocess.run(["git", "log", "-1", "--format=%ct", "--", str(path)], cwd=ROOT,
                                capture_output=True, text=True, check=False)
        if result.returncode == 0 and result.stdout.strip():
            return utc(int(result.stdout.strip()))
    except OSError:
        pass
    return utc(Path(path).stat().st_mtime)


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def heading(text, rule="="):
    return [text, rule * len(text), ""]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = textwrap.wrap(str(cell), width=70, break_on_hyphens=False) or [""]
            lines.append(("   * - " if index == 0 else "     - ") + text[0])
            lines += ["       " + more for more in text[1:]]
    return "\n".join(lines)


def figure(name, caption, width="90%"):
    return "\n".join([f".. figure:: {name}", f"   :width: {width}", "",
                      textwrap.indent(paragraph(caption), "   ")])


def codes_text(codes):
    return ", ".join(f"{name} {codes[name]}" for name in CODE_NAMES)


def code_cell(value):
    return "none" if value is None else str(value)


PORTS = [
    ["in", "input", "Clock input from a 200 ohm source, coupled through 2.9 pF to the input "
                    "transconductor, so it needs no DC level of its own"],
    ["out", "output", ("Source-follower output, rated into 200 fF, DC level near 0.5 V at tt, "
                      "moving with process, supply and temperature")],
    ["vdd", "supply", "1.8 V supply, 1.7 V to 1.9 V"],
    ["vss", "ground", "Ground and substrate"],
    ["gm2..gm0", "input", "Gyrator bias code shared by both tanks, gm2 the most significant bit. "
                          "Each step raises the gyrator current by a factor of 1.15 to 1.18 and "
                          "the centre by about 12%"],
    ["ca3..ca0", "input", "Capacitor bank code of tank 1 (first stage), ca3 the most significant "
                          "bit. Each step adds a unit of about 65 fF and lowers the centre"],
    ["cb3..cb0", "input", "Capacitor bank code of tank 2 (second stage), as ca3..ca0"],
]

CODE_RANGES = [
    ["gm", "3", "0 to 7", "4", "Gyrator current of both tanks, 0.56 to 1.74 times the 10 uA DAC feed"],
    ["ca", "4", "0 to 15", "7", "Bank capacitance of tank 1, about 65 fF a step"],
    ["cb", "4", "0 to 15", "7", "Bank capacitance of tank 2, about 65 fF a step"],
]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_words(amplifier, models):
    model_date = sorted({record["date"] for record in models.values()})
    model_date = model_date[0] if len(model_date) == 1 else f"{model_date[0]} to {model_date[-1]}"
    model_netlist = "/".join(sorted({label(record["netlist"], amplifier.drawn, amplifier.config["cells"])
                                     for record in models.values()}))
    return model_date, model_netlist


def header_lines(context):
    amplifier, tank = context["amplifier"], context["tank"]
    return [
        ".. ==============================================================================",
        ".. datasheet.rst   Generated ARITA datasheet, do not edit",
        ".. ==============================================================================",
        "",
        f".. This file is generated by ``{GENERATOR}`` (make datasheet) from the sign-off",
        f".. folders {shown(amplifier.folder)} and {shown(tank.folder)}, the block folders in",
        f".. {shown(context['blocks_folder'])}, the model records in {shown(context['model_folder'])}",
        f".. and the tables {shown(context['crossings_path'])} and {shown(context['retrim_path'])}.",
        ".. Edits are lost at the next run.",
        "",
        "=================",
        "ARITA datasheet",
        "=================",
        "",
    ]


def description_section(context):
    amplifier = context["amplifier"]
    drawn = amplifier.drawn
    if set(drawn) >= set(CELLS):
        netlist = ("Every leaf cell is drawn, and every figure of the amplifier is taken with all "
                   f"{len(CELLS)} cells simulated from their extraction, with parallel fingers merged, "
                   "joined by the top level's estimated wire loads.")
    elif drawn:
        netlist = (f"The drawn cells ({', '.join(drawn)}) are simulated from their extraction in "
                   "every instance, and the other blocks stay schematic.")
    else:
        netlist = "Every figure is taken from the schematic."
    return heading("1 Description") + [paragraph(
        "ARITA is a tuned amplifier for the 200 MHz forwarded reference clock of an optical-link "
        "transceiver, built on SKY130 1.8 V devices without an inductor. It gives at least 20 dB of "
        "gain into a 200 fF load and strips harmonics and spurs before the clock reaches the "
        "multiplier. Each of its two stages is loaded by a tank of a differential-cascode active "
        "inductor and a 4-bit capacitor bank, and the two tanks are stagger-tuned into a maximally "
        "flat pair about 30 MHz wide. A 3-bit code shared by both tanks sets the gyrator bias, and "
        "the host trims it together with both bank codes at power-up. " + netlist), ""]


def ports_section():
    return heading("2 Ports") + [
        paragraph("The ports of the top-level cell, arita, are listed below in netlist order. "
                  "The code inputs are static CMOS levels (vss or vdd)."), "",
        list_table(["Port", "Direction", "Function"], PORTS, [14, 10, 76]), ""]


def conditions_section(context):
    conditions = {corner["name"]: corner for corner in context["amplifier"].config["corners"]}
    return heading("3 Operating conditions") + [
        paragraph("Every row of section 6 is judged at the three corners below. Temperature "
                  "is in degrees C and the supply in V."), "",
        rst_table(["Corner", "Process", "vdd", "Temp", "res", "cap"],
                  [[name, corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']}",
                    corner.get("res", "typical"), corner.get("cap", "typical")]
                   for name, corner in conditions.items()]), "",
        "The conditions of use are given below.", "",
        rst_table(["Condition", "Value"],
                  [["Supply", "1.7 V to 1.9 V"],
                   ["Temperature", "-20 C to 85 C"],
                   ["Clock", "200 MHz"],
                   ["Source resistance", "200 ohm"],
                   ["Load", "200 fF"]]), ""]


def trim_section(context):
    amplifier, codes, crossings = context["amplifier"], context["codes"], context["crossings"]
    trim_netlist = amplifier.netlist("centre_mhz")
    crossings_netlist = "/".join(sorted({entry["netlist"] for entry in crossings["crossings"].values()}))
    lines = heading("4 Trim")
    lines += ["The three codes and their ranges are given below.", "",
              rst_table(["Code", "Bits", "Range", "Nominal", "Sets"], CODE_RANGES), "",
              paragraph("The host trims at power-up from swept responses, in three steps. The centre "
                        "is the mean of the two -3 dB edges."), "",
              "#. With both banks at code 7, every gm code is swept, and the code whose centre lies",
              "   nearest 200 MHz is kept. A tie goes to the lower code.",
              "#. At that gm code both banks step together from 0 to 15, and the common bank code",
              "   whose centre lies nearest 200 MHz is kept.",
              "#. Every pair of bank codes within two codes of the common one is swept. The centre's",
              "   margin (to 200 MHz +-4 MHz) and the bandwidth's margin (to 30 MHz +-6 MHz) are each",
              "   taken as a share of their window, and the pair whose smaller margin is larger is",
              "   kept.",
              "",
              paragraph(f"The codes found at each corner by the sign-off run ({amplifier.command}, "
                        f"trim bench, {trim_netlist}, {amplifier.date}) and at each crossing of "
                        f"the supply, temperature and process ranges (make crossings, "
                        f"{crossings_netlist}, {crossings['dates']}) are listed below with the "
                        "trimmed centre in MHz. "
                        "Figure 4 shows the same codes."), ""]
    trim_rows = [[corner, "sign-off"] + [str(entry["codes"][name]) for name in CODE_NAMES] + [entry["centre"]]
                 for corner, entry in codes.items()]
    trim_rows += [[name, "crossing"] + [code_cell(entry["codes"][key]) for key in CODE_NAMES] + [entry["centre"]]
                  for name, entry in crossings["crossings"].items()]
    return lines + [rst_table(["Corner or crossing", "Run", "gm", "ca", "cb", "Centre"], trim_rows), ""]


def retrim_section(context):
    retrim = context["retrim"]
    largest = retrim["largest"]
    largest_text = "not measured" if isinstance(largest, str) else f"{largest:.2f}%"
    return heading("5 Re-trim") + [
        paragraph("The trim search ran at -20 C, 27 C and 85 C and its codes were held over "
                  "the range. The largest move of the held centre from its trimmed value is "
                  f"listed below for each trim (make retrim, {retrim['dates']}, "
                  f"{retrim['netlist']})."), "",
        rst_table(["Setup", "Trim (C)", "Codes (gm, ca, cb)", "Excursion (%)",
                   "Leaves +-2% after (K)"], retrim["trims"]), "",
        paragraph(f"The largest excursion is {largest_text}. {retrim['statement']} A die must "
                  "also be trimmed again after its supply moves, since codes found at ff_1v9_85 "
                  "and held while the supply falls to 1.7 V leave 200 MHz +-2%."), ""]


def spec_section(context):
    amplifier, tank, rows = context["amplifier"], context["tank"], context["rows"]
    corners = amplifier.corners
    lines = heading("6 Specification")
    lines += [paragraph(
        f"Every row of the specification is listed below with its limit, its figure at each "
        f"corner, the corner nearest or furthest past its limit, and its status. Figures are from "
        f"{amplifier.command} ({amplifier.date}, verdict {amplifier.report['verdict']}) and, for "
        f"the tank's own row, {tank.command} ({tank.date}, verdict {tank.report['verdict']}). "
        "A blank cell is a corner at which the row is not set. Stretch rows gate nothing."), ""]
    spec_table = []
    for row in rows:
        spec_table.append([row["name"], f"{row['about']} ({row['unit']})" if row["unit"] else row["about"],
                           row["limit"]] + [row["cells"][corner] for corner in corners]
                          + [row["worst"] or ("no limit" if row["limit"] == "none" else "none"),
                             row["status"], row["netlist"]])
    lines += [list_table(["Row", "Figure", "Limit"] + corners + ["Worst", "Status", "Netlist"],
                         spec_table, [14, 24, 8, 8, 8, 8, 8, 10, 12]), ""]
    reasons = [[row["name"], key, reason] for row in rows for key, reason in row["reasons"]]
    if reasons:
        lines += [paragraph("The open items that name a row are listed below as they stand in the "
                            "sign-off's list of open items."), "",
                  list_table(["Row", "Open item", "Reason"], reasons, [18, 18, 64]), ""]
    return lines


def fit_table(models):
    rows = []
    for corner, record in models.items():
        for tank_name, words in (("tank1", "tank 1"), ("tank2", "tank 2")):
            fit = record["fits"][tank_name]
            rows.append([corner, words] + [number(fit[key]) for key, _ in FIT_KEYS])
    return rst_table(["Corner", "Tank"] + [heading_text for _, heading_text in FIT_KEYS], rows)


def model_figure_table(models):
    rows = []
    for key, words, unit in MODEL_FIGURES:
        cells = []
        for record in models.values():
            cells += [number(record["figures"]["model"][key]), number(record["figures"]["transistor"][key])]
        rows.append([f"{words} ({unit})"] + cells)
    rows.append(["Gain error (dB)"] + sum([[number(record["gain_err_db"]), ""] for record in models.values()], []))
    rows.append(["Worst centre error after trim, 200 mismatch samples (%)"]
                + sum([[number(record["mc_worst_err_pct"]) if record["mc_worst_err_pct"] is not None
                        else "", ""] for record in models.values()], []))
    return rst_table(["Figure"] + [f"{corner} {side}" for corner in models for side in ("model", "transistors")],
                     rows)


def noise_table(models):
    parts = list(dict.fromkeys(entry["part"] for record in models.values() for entry in record["noise"]))
    rows = []
    for part in parts:
        cells = []
        for record in models.values():
            found = [entry["nv"] for entry in record["noise"] if entry["part"] == part]
            cells.append(number(found[0]) if found else "")
        rows.append([part] + cells)
    return rst_table(["Part"] + list(models), rows)


def model_section(context):
    amplifier, models, codes = context["amplifier"], context["models"], context["codes"]
    model_date, model_netlist = run_words(amplifier, models)
    lines = heading("7 Model")
    lines += [paragraph(
        f"The model fits each tank to an inductance L with series loss Rs, a parallel resistance "
        f"Rp and a capacitance Cp, and predicts the amplifier's response, noise and trim from "
        f"them. Its records are from the model bench of {amplifier.command} at each corner "
        f"({model_date}), and its transistor figures are from the {model_netlist} netlist. The "
        "fits are listed below."), "", fit_table(models), ""]
    lines += [paragraph("The codes in the model's records are compared below with those of the "
                        "sign-off's trim bench."), "",
              rst_table(["Corner", "Model trim", "Sign-off trim", "Nominal"],
                        [[corner, codes_text(record["codes"]), codes_text(codes[corner]["codes"]),
                          codes_text(record["nominal_codes"])] for corner, record in models.items()]), "",
              paragraph("The model's predictions are given below beside the transistor figures of "
                        "the same record."), "", model_figure_table(models), ""]
    lines += [paragraph("The model's budget of the centre error, by source, is given below in % of "
                        "200 MHz."), "",
              rst_table(["Corner", "Source", "Untrimmed (%)", "Trimmed (%)"],
                        [[corner, entry["source"], f"{entry['untrimmed_pct']:+.2f}", f"{entry['trimmed_pct']:+.2f}"]
                         for corner, record in models.items() for entry in record["budget"]]), ""]
    lines += ["The model's input noise at 200 MHz is split by part below, in nV/rtHz.", "",
              noise_table(models), ""]
    return lines


def cell_run(context, cell):
    return context["tank"] if cell == "arita_tank" else context["blocks"][cell]


def layout_rows(context):
    """Area and wiring of each cell from its own configuration's run, and the amplifier's sum."""
    rows, total, complete = [], 0.0, True
    for cell, count in CELLS.items():
        run = cell_run(context, cell)
        if cell not in run.drawn:
            rows.append([cell, str(count), "not drawn", "not drawn"])
            complete = False
            continue
        area = run.figure(f"{cell}.area_um2")
        wiring = run.figure(f"{cell}.wiring_fF")
        total += count * area
        rows.append([cell, str(count), f"{area:.0f}", f"{wiring:.1f}"])
    rows.append(["arita, sum of the instances", "", f"{total:.0f}" if complete else "incomplete", ""])
    return rows


def layout_section(context):
    corners = context["amplifier"].corners
    lines = heading("8 Layout")
    lines += [paragraph(
        "Each leaf cell is drawn by its own Magic script from the kit's device generators and "
        "signed off by its own configuration (DRC in Magic and KLayout, LVS in netgen and a "
        "capacitance-only extraction, simulated with its parallel fingers merged into one device "
        "each). The area of each cell is its drawn bounding box and its "
        "wiring is the extracted capacitance of its nets. The top level only joins the cells, so "
        "the amplifier's area is given as the sum of its cell instances, without the wiring "
        "between them. The figures are listed below with the run that gave each."), "",
              list_table(["Cell", "Instances", "Area (um2)", "Wiring (fF)"], layout_rows(context),
                         [40, 20, 20, 20]), ""]
    runs = [cell_run(context, cell) for cell in CELLS]
    lines += ["The runs are listed below.", "",
              rst_table(["Cell", "Run", "Date", "Verdict"],
                        [[cell, run.command, run.date, run.report["verdict"]]
                         for cell, run in zip(CELLS, runs)]), ""]
    block_rows = context["block_rows"]
    if block_rows:
        lines += [paragraph("Each block's own row is judged on that block alone by a short block "
                            "bench at the three corners, on its extraction where the block is drawn. "
                            "The rows are the project's own, with limits from the blocks' budgets."), "",
                  list_table(["Cell", "Row", "Figure", "Limit"] + corners + ["Status", "Netlist"],
                             [[row["config"], row["name"],
                               f"{row['about']} ({row['unit']})" if row["unit"] else row["about"],
                               row["limit"]] + [row["cells"][corner] for corner in corners]
                              + [row["status"], row["netlist"]] for row in block_rows],
                             [12, 10, 26, 8, 8, 8, 8, 8, 12]), ""]
    return lines


def figures_section(context):
    amplifier, tank, crossings = context["amplifier"], context["tank"], context["crossings"]
    model_date, model_netlist = run_words(amplifier, context["models"])
    trim_netlist = amplifier.netlist("centre_mhz")
    crossings_netlist = "/".join(sorted({entry["netlist"] for entry in crossings["crossings"].values()}))
    p1db_netlist = amplifier.netlist("output_p1db_mv")
    tank_netlist = tank.netlist("tank_inductor_re_ohm")
    lines = heading("9 Figures")
    lines += [figure(PLOTS["response"],
                     f"Figure 1. Response at each corner as the model bench recorded it: model "
                     f"(dashed) and transistors, {model_netlist} (solid). From {amplifier.command}, "
                     f"model bench at each corner, {model_date}."), "",
              figure(PLOTS["inductor_re"],
                     f"Figure 2. Real part of the drawn tank's inductor impedance at gm codes "
                     f"{RE_GM_CODES[0]} (solid) and {RE_GM_CODES[1]} (dashed), bank code {RE_BANK_CODE}, "
                     f"{tank_netlist}. From {tank.command}, tank_re bench at each corner, {tank.date}."), "",
              figure(PLOTS["compression"],
                     f"Figure 3. Output amplitude against source amplitude at 200 MHz at "
                     f"{COMPRESSION_RUN}, at the codes that the bench's trim search found there "
                     f"({context['p1db_codes']}), {p1db_netlist}. "
                     f"The 1 dB compression point is {context['p1db_v'] * 1e3:.1f} mV peak. From "
                     f"{amplifier.command}, p1db bench, {amplifier.date}."), "",
              figure(PLOTS["trim_codes"],
                     f"Figure 4. Trim codes at the three corners, {trim_netlist} ({amplifier.command}, "
                     f"trim bench, {amplifier.date}), and at the {len(crossings['crossings'])} crossings "
                     f"right of the rule, {crossings_netlist} (make crossings, {crossings['dates']})."), ""]
    for number_, (cell, view) in enumerate(context["layout_views"].items(), 5):
        run = cell_run(context, cell)
        lines += [figure(LAYOUT_VIEW.format(cell=cell),
                         f"Figure {number_}. Layout view of {cell}, the cell that is extracted for every "
                         f"run above ({CELL_GDS.format(cell=cell)}, as read by {run.command}). View "
                         f"drawn by make layout, dated {view['date']}.", width="70%"), ""]
    return lines


def runs_section(context):
    amplifier, tank = context["amplifier"], context["tank"]
    crossings, retrim = context["crossings"], context["retrim"]
    model_date, _ = run_words(amplifier, context["models"])
    rows = [[amplifier.command, amplifier.date, shown(amplifier.folder), amplifier.report["verdict"]],
            [tank.command, tank.date, shown(tank.folder), tank.report["verdict"]]]
    rows += [[run.command, run.date, shown(run.folder), run.report["verdict"]]
             for run in context["blocks"].values()]
    rows += [[f"model bench of {amplifier.command}", model_date, shown(context["model_folder"]), ""],
             ["make crossings", crossings["dates"], shown(context["crossings_path"]), ""],
             ["make retrim", retrim["dates"], shown(context["retrim_path"]), ""]]
    return heading("10 Runs") + [
        "The runs behind this datasheet are listed below with what was read of each.", "",
        rst_table(["Run", "Date", "Read", "Verdict"], rows), ""]


def render(context):
    lines = header_lines(context)
    lines += description_section(context)
    lines += ports_section()
    lines += conditions_section(context)
    lines += trim_section(context)
    lines += retrim_section(context)
    lines += spec_section(context)
    lines += model_section(context)
    lines += layout_section(context)
    lines += figures_section(context)
    lines += runs_section(context)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read_blocks(folder):
    """Each drawn block's own sign-off run, by cell."""
    return {cell: SignoffRun(Path(folder) / cell, BLOCK_CONFIG.format(cell=cell))
            for cell in CELLS if cell != "arita_tank"}


def copy_layout_views(runs, views_folder, figures_folder):
    """The layout view of each drawn cell, copied beside the plots; a drawn cell needs one."""
    views = {}
    for cell in CELLS:
        if cell not in runs[cell].drawn:
            continue
        view = Path(views_folder) / LAYOUT_VIEW.format(cell=cell)
        if not view.exists():
            raise DatasheetError(f"missing layout view {view}")
        beside = Path(figures_folder) / view.name
        if not beside.exists() or not beside.samefile(view):
            shutil.copyfile(view, beside)
        views[cell] = {"date": layout_date(view)}
    return views


def build(amplifier_folder, tank_folder, model_folder, crossings_path, retrim_path, out, figures_folder,
          blocks_folder=ROOT / "build" / "signoff", views_folder=ROOT / "doc", pending_path=ROOT / PENDING):
    amplifier = SignoffRun(amplifier_folder, AMPLIFIER_CONFIG)
    tank = SignoffRun(tank_folder, TANK_CONFIG)
    blocks = read_blocks(blocks_folder)
    pending = read_pending(pending_path)
    model_folder = model_folder or Path(amplifier_folder) / "spec" / "model"
    models = read_models(model_folder, amplifier.corners)
    crossings = read_crossings(crossings_path)
    retrim = read_retrim(retrim_path)
    codes = signoff_codes(amplifier)
    rows = spec_rows([amplifier, tank], pending)
    block_rows = spec_rows(list(blocks.values()), pending)
    Path(figures_folder).mkdir(parents=True, exist_ok=True)
    views = copy_layout_views({**blocks, "arita_tank": tank}, views_folder, figures_folder)
    p1db_v = draw_plots(figures_folder, models, amplifier, tank, codes, crossings)
    text = render({"amplifier": amplifier, "tank": tank, "blocks": blocks, "models": models, "rows": rows,
                   "block_rows": block_rows, "codes": codes, "model_folder": model_folder,
                   "blocks_folder": blocks_folder, "crossings_path": crossings_path,
                   "retrim_path": retrim_path, "crossings": crossings, "retrim": retrim,
                   "p1db_v": p1db_v, "p1db_codes": compression_codes(amplifier), "layout_views": views})
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--amplifier", default="build/signoff/arita", help="sign-off folder of signoff/arita.toml")
    parser.add_argument("--tank", default="build/signoff/arita_tank",
                        help="sign-off folder of signoff/arita_tank.toml")
    parser.add_argument("--blocks", default="build/signoff",
                        help="folder holding each block configuration's sign-off folder")
    parser.add_argument("--model", help="folder of the model bench's corner folders "
                                        "(default: the amplifier's spec/model)")
    parser.add_argument("--crossings", default="doc/crossings.rst")
    parser.add_argument("--retrim", default="doc/retrim.rst")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--figures", help="folder of the plots (default: beside --out)")
    parser.add_argument("--views", default="doc", help="folder of the layout views, copied beside the plots")
    args = parser.parse_args(argv)
    try:
        build(args.amplifier, args.tank, args.model, args.crossings, args.retrim, args.out,
              args.figures or Path(args.out).parent, args.blocks, args.views)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
