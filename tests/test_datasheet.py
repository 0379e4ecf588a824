# ==============================================================================
# test_datasheet.py   Datasheet from known sign-off and model records
# ==============================================================================

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from arita import datasheet
from arita.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_1v7_m20", "ff_1v9_85"]


def write_record(path, time, *columns):
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.column_stack(data))


def write_waveforms(tree):
    # compression records, out = 20 in - 2e4 in^3 with tank 2 at 1.25 out
    time = np.linspace(0, 300e-9, 6001)
    phase = 2 * np.pi * 200e6 * time
    folder = tree / "arita" / "spec" / "p1db" / "tt"
    folder.mkdir(parents=True)
    for index, level in enumerate((0.1e-3, 0.3e-3, 1e-3, 3e-3, 8e-3, 16e-3)):
        source = level * np.sin(phase)
        output = 20 * source - 2e4 * source ** 3
        write_record(folder / f"p1db_{index}.txt", time, source, output, 1.25 * output)
    # the p1db bench prints the codes of its own trim search, as the trim bench does
    shutil.copy(tree / "trim" / "tt.txt", folder / "command.log")

    freq = np.logspace(7, np.log10(2e9), 40)
    for corner in CORNERS:
        folder = tree / "arita_tank" / "spec" / "tank_re" / corner
        folder.mkdir(parents=True)
        for code in (0, 7):
            write_record(folder / f"tank_re_gm{code}.txt", freq, 5 + code - 2e-9 * freq)


def write_trim_outputs(tree):
    # the trim bench's printed figures, kept as text and placed where signoff puts them
    for corner in CORNERS:
        folder = tree / "arita" / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        shutil.copy(tree / "trim" / f"{corner}.txt", folder / "command.log")


# each block's own row, its figure at the three corners and its cell's layout figures
BLOCKS = {
    "arita_bias":      ("iref_ua", "uA", (10.3, 8.1, 13.9), 2400.0, 310.5),
    "arita_gm_in":     ("gm_ms", "mS", (4.52, 3.91, 5.02), 3100.0, 420.2),
    "arita_tank_bias": ("tank_ua", "uA", (352.6, 301.2, 431.0), 1500.0, 95.1),
    "arita_tank_lin":  ("tank_lin_re_ohm", "ohm", (8.3, 9.1, 7.9), 18400.0, 1037.3),
    "arita_loads":     ("r2_over_r1", "", (0.811, 0.809, 0.812), 4200.0, 160.0),
    "arita_gm_mid":    ("gm_ms", "mS", (0.80, 0.70, 0.88), 1800.0, 150.3),
    "arita_buffer":    ("loss_db", "dB", (1.91, 2.40, 1.70), 1300.0, 120.7),
}


def write_blocks(tree, drawn=()):
    """Sign-off folders of the block configurations; the cells in drawn have a layout."""
    for cell, (row, unit, values, area, wiring) in BLOCKS.items():
        folder = tree / "blocks" / cell
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        inputs = {f"cells/{cell}.spice": "0"}
        figures = {f"spec.{row}": values[0]}
        inputs.update({f"build/layout/{name}.gds": "0" for name in drawn})
        if cell in drawn:
            figures.update({f"{cell}.area_um2": area, f"{cell}.wiring_fF": wiring})
        report = {"name": cell, "verdict": "PASS", "release": False, "figures": figures, "inputs": inputs,
                  "checks": {"spec": {"items": [{"name": row, "status": "pass", "text": "met"}]}}}
        (folder / "report.json").write_text(json.dumps(report))
        kind = "extracted" if cell in drawn else "schematic"
        (folder / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            + "".join(f"{row},{corner},{value},{unit},{kind}\n" for corner, value in zip(CORNERS, values)))


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    tree = tmp_path / "cases"
    write_waveforms(tree)
    write_trim_outputs(tree)
    write_blocks(tree)
    views = tree / "views"
    views.mkdir()
    shutil.copy(ROOT / "doc" / "arita_tank_layout.png", views)
    return tree


def build(tree, **changes):
    paths = {"amplifier_folder": tree / "arita", "tank_folder": tree / "arita_tank",
             "model_folder": tree / "model", "crossings_path": tree / "crossings.rst",
             "retrim_path": tree / "retrim.rst", "out": tree / "doc" / "datasheet.rst",
             "figures_folder": tree / "doc", "pending_path": tree / "pending",
             "blocks_folder": tree / "blocks", "views_folder": tree / "views"}
    paths.update(changes)
    return datasheet.build(**paths)


def list_rows(text, header):
    """Rows of the list-table whose header row begins with the given cells, keyed by first cell."""
    lines = text.splitlines()
    head = [f"   * - {header[0]}"] + [f"     - {cell}" for cell in header[1:]]
    start = next(index for index in range(len(lines)) if lines[index:index + len(head)] == head)
    rows = []
    for line in lines[start:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif line.startswith("       "):
            rows[-1][-1] += " " + line.strip()
        else:
            break
    return {row[0]: row for row in rows[1:]}


def spec_rows(text):
    return list_rows(text, ["Row", "Figure", "Limit"])


# Worst corner and status of every row in the case records
EXPECTED = {
    "centre_mhz":              ("ss_1v7_m20", "met"),
    "centre_mismatch_mhz":     ("tt sample 8", "met"),
    "bandwidth_mhz":           ("ss_1v7_m20", "met"),
    "gain_db":                 ("ss_1v7_m20", "met"),
    "rejection_100m_db":       ("ff_1v9_85", "met"),
    "rejection_400m_db":       ("ff_1v9_85", "met"),
    "noise_nv":                ("ss_1v7_m20", "met"),
    "inductor_re_ohm":         ("tt", "met"),
    "power_mw":                ("tt", "met"),
    "clock_gain_typ_db":       ("tt", "met"),
    "clock_gain_db":           ("ss_1v7_m20", "met"),
    "ring_decay_db":           ("ss_1v7_m20", "met"),
    "startup_us":              ("ss_1v7_m20", "met"),
    "model_gain_error_db":     ("ff_1v9_85", "met"),
    "centre_untrimmed_pct":    ("no limit", "stretch, measured"),
    "output_p1db_mv":          ("tt", "stretch, missed"),
    "model_trim_mismatch_pct": ("tt", "stretch, met"),
    "reverse_margin_db":       ("ss_1v7_m20", "met"),
    "gain_expansion_db":       ("tt", "met"),
    "am_pm_deg":               ("tt", "met"),
    "recovery_ns":             ("tt", "unmet"),
    "noise_cold_nv":           ("ss_1v7_m20", "met"),
    "inductor_re_margin_ohm":  ("tt", "met"),
    "tank2_f0_step_pct":       ("tt", "unmet"),
    "power_trimmed_mw":        ("tt", "met"),
    "power_gm7_mw":            ("tt", "met"),
    "tank_inductor_re_ohm":    ("tt", "unmet"),
}


# ------------------------------------------------------------------------------
# Whole datasheet
# ------------------------------------------------------------------------------

def test_every_row_with_its_worst_corner(tree):
    text = build(tree)
    assert "generated by ``python3 -m arita.datasheet``" in text
    rows = spec_rows(text)
    assert set(rows) == set(EXPECTED)
    for name, (worst, status) in EXPECTED.items():
        assert (rows[name][6], rows[name][7]) == (worst, status), name
    assert rows["gain_db"][3:6] == ["28.61", "22.35", "31.91"]
    assert rows["power_mw"][3:6] == ["3.56", "", ""]
    assert rows["centre_mismatch_mhz"][3:6] == ["198.47 to 200.95 (8 samples)", "", ""]
    assert rows["tank_inductor_re_ohm"][8] == "schematic blocks with the extracted tank"
    for name in datasheet.PLOTS.values():
        assert 0 < (tree / "doc" / name).stat().st_size < 150_000


@pytest.mark.parametrize("row, values, worst", [
    ("gain_db", (28.6, 22.3, 31.9), "ss_1v7_m20"),
    ("gain_db", (31.9, 28.6, 22.3), "ff_1v9_85"),
    ("noise_nv", (11.5, 14.4, 10.1), "ss_1v7_m20"),
    ("noise_nv", (14.4, 10.1, 11.5), "tt"),
])
def test_worst_corner_in_either_order(tree, row, values, worst):
    path = tree / "arita" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{row},")]
    lines += [f"{row},{corner},{value},x,schematic" for corner, value in zip(CORNERS, values)]
    path.write_text("\n".join(lines) + "\n")
    assert spec_rows(build(tree))[row][6] == worst


def test_open_items_name_their_rows(tree):
    reasons = list_rows(build(tree), ["Row", "Open item", "Reason"])
    assert reasons["tank_inductor_re_ohm"][1] == "arita_tank:spec:tank_inductor_re_ohm"
    assert reasons["output_p1db_mv"][1] == "p1db_stretch"
    assert reasons["inductor_re_ohm"][1] == "crossings"


def test_figures_name_their_runs(tree):
    text = build(tree)
    block = text.split("9 Figures", 1)[1].split("10 Runs", 1)[0].replace("\n   ", " ")
    captions = [line.strip() for line in block.splitlines() if line.strip().startswith("Figure")]
    assert len(captions) == 5
    for caption in captions[:4]:
        assert "signoff run" in caption
        assert any(word in caption for word in ("model", "schematic", "extracted"))
    assert "model bench at each corner" in captions[0]
    assert "make crossings" in captions[3]


@pytest.mark.parametrize("row, values, worst", [
    ({"min": 20}, {"tt": [(None, 28.6)], "ss": [(None, 22.3)], "ff": [(None, 31.9)]}, "ss"),
    ({"min": 20}, {"tt": [(None, 22.3)], "ss": [(None, 28.6)], "ff": [(None, 31.9)]}, "tt"),
    ({"max": 20}, {"tt": [(None, 11.5)], "ss": [(None, 14.4)], "ff": [(None, 10.1)]}, "ss"),
    ({"max": 20}, {"tt": [(None, 14.4)], "ss": [(None, 11.5)], "ff": [(None, 10.1)]}, "tt"),
    ({"min": 196, "max": 204}, {"tt": [(None, 200.6)], "ss": [(None, 201.9)], "ff": [(None, 197.5)]}, "ff"),
    ({"min": 196, "max": 204}, {"tt": [(None, 197.5)], "ss": [(None, 201.9)], "ff": [(None, 200.6)]}, "tt"),
    ({"min": 196, "max": 204}, {"tt": [(1, 198.5), (2, 203.6)], "ss": [(None, 201.0)]}, "tt sample 2"),
    ({}, {"tt": [(None, 1.0)], "ss": [(None, -27.0)]}, None),
])
def test_worst_corner_of_limits(row, values, worst):
    assert datasheet.worst_corner(row, values) == worst


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_model_record_fails(tree):
    (tree / "model" / "ss_1v7_m20" / "model.json").unlink()
    with pytest.raises(DatasheetError, match="missing model record .*ss_1v7_m20"):
        build(tree)


def test_model_record_without_a_key_fails(tree):
    path = tree / "model" / "tt" / "model.json"
    record = json.loads(path.read_text())
    del record["fits"]["tank2"]["rp_kohm"]
    path.write_text(json.dumps(record))
    with pytest.raises(DatasheetError, match="fits.tank2.rp_kohm"):
        build(tree)


def test_garbled_report_fails(tree):
    path = tree / "arita" / "report.json"
    path.write_text(path.read_text()[:-200])
    with pytest.raises(DatasheetError, match="garbled sign-off report"):
        build(tree)


def test_report_without_a_row_fails(tree):
    path = tree / "arita" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "noise_nv"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no spec item for row noise_nv"):
        build(tree)


def test_values_of_an_unknown_row_fail(tree):
    path = tree / "arita" / "spec" / "values.csv"
    path.write_text(path.read_text() + "centre_old_mhz,tt,200.1,MHz,schematic\n")
    with pytest.raises(DatasheetError, match="does not list: centre_old_mhz"):
        build(tree)


def test_unparsed_crossings_table_fails(tree):
    path = tree / "crossings.rst"
    path.write_text(path.read_text().replace("| 7 (7)  |", "| seven  |", 1))
    with pytest.raises(DatasheetError, match="crossing .* has code"):
        build(tree)


def test_crossings_without_trim_section_fails(tree):
    path = tree / "crossings.rst"
    path.write_text(path.read_text().replace("2 Trim\n", "2 Codes\n"))
    with pytest.raises(DatasheetError, match="no section '2 Trim'"):
        build(tree)


def test_missing_inductor_curve_fails(tree):
    (tree / "arita_tank" / "spec" / "tank_re" / "ff_1v9_85" / "tank_re_gm7.txt").unlink()
    with pytest.raises(DatasheetError, match="tank_re_gm7.txt"):
        build(tree)


def test_retrim_statement_stops_at_the_next_section(tree):
    text = datasheet.section_text(tree / "retrim.rst", "3 Re-trim")
    assert text.startswith("A re-trim is")
    assert "Centres" not in text
    with pytest.raises(datasheet.DatasheetError):
        datasheet.section_text(tree / "retrim.rst", "9 Absent")


def test_missing_open_items_fail(tree):
    with pytest.raises(DatasheetError):
        build(tree, pending_path=tree / "absent")


# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------

def layout_rows(text):
    return list_rows(text, ["Cell", "Instances", "Area (um2)", "Wiring (fF)"])


def test_blocks_not_drawn_are_named(tree):
    rows = layout_rows(build(tree))
    assert rows["arita_gm_in"][2:] == ["not drawn", "not drawn"]
    assert rows["arita_tank"][1:] == ["1", "11682", "726.9"]
    assert rows["arita, sum of the instances"][2] == "incomplete"


def test_every_block_drawn_gives_areas_and_own_rows(tree):
    write_blocks(tree, drawn=tuple(BLOCKS))
    for cell in BLOCKS:
        shutil.copy(ROOT / "doc" / "arita_tank_layout.png", tree / "views" / f"{cell}_layout.png")
    text = build(tree)
    rows = layout_rows(text)
    assert rows["arita_bias"][2:] == ["2400", "310.5"]
    total = 11682.410775 + 18400 + 2 * 1500 + 2400 + 3100 + 4200 + 1800 + 1300
    assert rows["arita, sum of the instances"][2] == f"{total:.0f}"
    own = list_rows(text, ["Cell", "Row", "Figure", "Limit"])
    assert own["arita_buffer"][4:7] == ["1.91", "2.40", "1.70"]
    assert own["arita_buffer"][8] == "extracted"
    block = text.split("9 Figures", 1)[1].split("10 Runs", 1)[0]
    assert block.count("Layout view of") == 8


def test_drawn_block_without_area_fails(tree):
    write_blocks(tree, drawn=("arita_buffer",))
    shutil.copy(ROOT / "doc" / "arita_tank_layout.png", tree / "views" / "arita_buffer_layout.png")
    path = tree / "blocks" / "arita_buffer" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["arita_buffer.area_um2"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no figure arita_buffer.area_um2"):
        build(tree)


def test_drawn_block_without_layout_view_fails(tree):
    write_blocks(tree, drawn=("arita_loads",))
    with pytest.raises(DatasheetError, match="missing layout view .*arita_loads_layout.png"):
        build(tree)


def test_missing_block_run_fails(tree):
    shutil.rmtree(tree / "blocks" / "arita_gm_mid")
    with pytest.raises(DatasheetError, match="arita_gm_mid"):
        build(tree)


@pytest.mark.parametrize("kind", ["schematic", "extracted", "configured", "layout"])
def test_runs_on_every_drawn_cell_read_extracted(kind):
    cells = ["arita_bias", "arita_tank"]
    assert datasheet.label(kind, tuple(cells), cells) == "extracted"
    assert datasheet.label(kind, ("arita_tank",), cells) == datasheet.DRAWN_TANK_WORDS
    assert datasheet.label(kind, (), cells) == kind
    assert datasheet.label("model", tuple(cells), cells) == "model"
