# ==============================================================================
# test_crossings.py   Crossing trims with mismatch against their goals
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from arita import crossings

CASES = Path(__file__).resolve().parent / "cases"


def trim(gm, ca, cb, failure=None):
    figures = {} if failure else {"gm_code": gm, "ca_code": ca, "cb_code": cb, "fc_mhz": 200.0}
    return {"name": "crossings", "bench": "trim", "corner": "hot", "command": "signoff sim",
            "date": "2026-12-24 15:00 UTC", "returncode": 1 if failure else 0,
            "netlist": "schematic", "figures": figures, "failure": failure, "rows": []}


def record_set(trims, re_ohm=2.0, gain_db=25.0):
    nominal = trims[0]
    nominal = dict(nominal, figures=dict(nominal["figures"], gain_db=gain_db))
    ai_re = dict(trim(0, 0, 0), bench="ai_re", figures={"re_min_ohm": re_ohm})
    return {"trim": nominal, "samples": trims[1:], "ai_re": ai_re}


# ------------------------------------------------------------------------------
# Codes with mismatch
# ------------------------------------------------------------------------------

def test_spread_known_answer():
    spread = crossings.trim_spread([trim(3, 7, 7), trim(5, 9, 13), trim(2, 4, 6)])
    assert spread["gm"] == [3, 5, 2]
    # cb 13 is two codes from the top stop
    assert spread["bank_steps"] == 2
    assert spread["met"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_worst_in_either_order(order):
    trims = [trim(4, 7, 7), trim(6, 14, 7)]
    spread = crossings.trim_spread([trims[index] for index in order])
    assert spread["bank_steps"] == 1
    assert not spread["met"]


@pytest.mark.parametrize("gm", [0, 7])
def test_gm_stop_misses(gm):
    assert not crossings.trim_spread([trim(4, 7, 7), trim(gm, 7, 7)])["met"]


def test_failed_trim_misses():
    spread = crossings.trim_spread([trim(4, 7, 7), trim(0, 0, 0, failure="trim failed")])
    assert spread["failed"] == 1
    assert not spread["met"]


def test_steps_to_stop():
    assert [crossings.gm_steps_to_stop(code) for code in (0, 1, 6, 7)] == [0, 1, 1, 0]
    assert [crossings.bank_steps_to_stop(code) for code in (0, 2, 13, 15)] == [0, 2, 2, 0]


def test_goals_edges():
    result = crossings.goals(record_set([trim(4, 7, 7)], re_ohm=1.0, gain_db=21.0))
    assert result["re_met"] and result["gain_met"]
    result = crossings.goals(record_set([trim(4, 7, 7)], re_ohm=0.99, gain_db=20.9))
    assert not result["re_met"] and not result["gain_met"]
    result = crossings.goals(record_set([trim(4, 7, 7)], re_ohm=-0.35))
    assert not result["re_met"]


# ------------------------------------------------------------------------------
# Sample records read from their run folders
# ------------------------------------------------------------------------------

def place(tmp_path, case, corner="hot", sample=1):
    folder = tmp_path / "spec" / "trim" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "command.log")


def test_sample_record_reads_its_figures(tmp_path):
    place(tmp_path, "crossing_sample_good.txt")
    record = crossings.sample_record(trim(4, 7, 7), tmp_path, "hot", 1)
    assert record["failure"] is None
    assert record["corner"] == "hot sample 1"
    assert record["figures"]["gm_code"] == 6 and record["figures"]["cb_code"] == 13
    assert record["figures"]["fc_untrimmed_err_pct"] == pytest.approx(-26.9323)
    assert "gain_db" not in record["figures"]
    assert crossings.sample_text(record).startswith("gm 6 (1 to stop), ca 8 (7), cb 13 (2)")


def test_sample_record_missing_folder_fails(tmp_path):
    place(tmp_path, "crossing_sample_good.txt", sample=1)
    record = crossings.sample_record(trim(4, 7, 7), tmp_path, "hot", 2)
    assert "no output" in record["failure"]
    assert record["figures"] == {}


def test_sample_record_garbled_fails(tmp_path):
    place(tmp_path, "crossing_sample_nan.txt")
    record = crossings.sample_record(trim(4, 7, 7), tmp_path, "hot", 1)
    assert "nan" in record["failure"]


def test_sample_record_missing_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "trim" / "hot_sample_1"
    folder.mkdir(parents=True)
    text = (CASES / "crossing_sample_good.txt").read_text().replace("cb_code = 13\n", "")
    (folder / "command.log").write_text(text)
    record = crossings.sample_record(trim(4, 7, 7), tmp_path, "hot", 1)
    assert "cb_code" in record["failure"]


@pytest.mark.parametrize("line, met", [
    ("row centre_mhz, met: 200.3098 MHz (at least 196, at most 204) at tt_rc_low", True),
    ("row centre_untrimmed_pct, measured: 27.27 % (no limit) at tt_rc_low", True),
    ("row noise_cold_nv, missed: 17.4238 nV/rtHz (at most 16) at ss_1v7_85_rc_high", False),
    ("row inductor_re_ohm, missed: -21.0346 ohm (at least 0) at ss_1v7_85_rc_low", False),
])
def test_signoff_row_lines(line, met):
    assert crossings.row_met(line) == met
