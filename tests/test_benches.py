# ==============================================================================
# test_benches.py   Operating-point settings of the code-sweep benches
# ==============================================================================

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from arita import modelbench

BENCHES = Path(__file__).parent.parent / "benches"
ANALYSIS = re.compile(r"^\s*(op|ac\s.*)$")
GUARD = "strcmp plot_flag $curplot const"


def control_lines(text):
    start = text.index(".control")
    return [line.strip() for line in text[start:].splitlines()]


@pytest.mark.parametrize("name", ["ai_re.sp", "tank_re.sp"])
def test_sweep_bench_stops_on_a_failed_operating_point(name):
    text = (BENCHES / name).read_text()
    assert not re.search(r"^\.option.*noopiter", text, re.MULTILINE | re.IGNORECASE)
    lines = control_lines(text)
    analyses = [index for index, line in enumerate(lines) if ANALYSIS.match(line)]
    assert analyses
    assert lines.index("optran 0 0 1 0 0 0") < analyses[0]
    for index in analyses:
        assert lines[index + 1] == GUARD
        assert lines[index + 2] == "if $plot_flag = 0"
        assert lines[index + 4] == "quit 1"


def test_block_deck_uses_source_stepping_without_transient_fallback():
    setting = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=1.8)
    text = modelbench.block_deck(setting, "test", "")
    assert "noopiter" not in text
    lines = control_lines(text)
    assert lines.index("optran 0 0 1 0 0 0") < lines.index("op")


# ------------------------------------------------------------------------------
# Drawn cells in the model bench
# ------------------------------------------------------------------------------

EXTRACTED = """* arita_tank, extracted by Magic
.subckt arita_tank tank vref ngate pgate ncas pcas c3 c2 c1 c0 vdd vss
.ends
* arita_loads, extracted by Magic
.subckt arita_loads t1 t2 vss
.ends
.subckt arita_bias vdd vss
.ends
* arita_buffer, extracted by the project
.subckt arita_buffer in out ib vdd vss
.ends
"""


def test_extracted_cells_are_read_from_the_netlist():
    assert modelbench.extracted_cells(EXTRACTED) == ("arita_tank", "arita_loads", "arita_buffer")
    assert modelbench.extracted_cells(".subckt arita_tank a b\n.ends\n") == ()


def test_block_deck_swaps_only_the_named_cells():
    setting = SimpleNamespace(header="header.spice", netlist="netlist.spice", vdd=1.8)
    text = modelbench.block_deck(setting, "test", "", schematic=("arita_tank", "arita_loads"))
    assert re.search(r"^xtank1 .* arita_tank_schematic$", text, re.MULTILINE)
    assert re.search(r"^xtank2 .* gm2 gm1 gm0 vdd2 0 arita_tank_lin$", text, re.MULTILINE)
    assert re.search(r"^xloads .* arita_loads_schematic$", text, re.MULTILINE)
    assert re.search(r"^xbias .* arita_bias$", text, re.MULTILINE)
    assert re.search(r"^xgmin .* arita_gm_in$", text, re.MULTILINE)
    text = modelbench.block_deck(setting, "test", "", schematic=("arita_tank_lin",))
    assert re.search(r"^xtank1 .* arita_tank$", text, re.MULTILINE)
    assert re.search(r"^xtank2 .* arita_tank_lin_schematic$", text, re.MULTILINE)


def test_schematic_copies_rename_each_cell():
    text = modelbench.schematic_copies(("arita_loads", "arita_buffer"))
    assert re.search(r"^\.subckt arita_loads_schematic t1 t2 vss", text, re.MULTILINE)
    assert re.search(r"^\.ends arita_buffer_schematic", text, re.MULTILINE)
    assert not re.search(r"^\.subckt arita_loads\s", text, re.MULTILINE)
