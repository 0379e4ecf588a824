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
