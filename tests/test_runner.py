# ==============================================================================
# test_runner.py   ngspice runner error handling
# ==============================================================================

from pathlib import Path

import pytest

from arita.runner import SimulationError, check_log, parse_figures, read_wrdata, run_deck

CASES = Path(__file__).parent / "cases"


def test_good_log_parses():
    text = (CASES / "log_good.txt").read_text()
    check_log(text)
    figures = parse_figures(text)
    assert figures == {"iref_a": 1.02e-05, "input_noise_v": 1.2e-08}


@pytest.mark.parametrize("case", ["log_measure_failed.txt", "log_timestep.txt", "log_source_stepping.txt"])
def test_error_lines_raise(case):
    with pytest.raises(SimulationError):
        check_log((CASES / case).read_text())


def test_nan_figure_raises():
    with pytest.raises(SimulationError):
        parse_figures((CASES / "log_nan.txt").read_text())


def test_wrdata_reads_columns():
    x, y = read_wrdata(CASES / "wrdata_good.txt", 1)
    assert list(x) == [1e8, 2e8, 3e8]
    assert list(y[:, 0]) == [1.0, 2.0, 3.0]


def test_wrdata_garbled_raises():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_garbled.txt", 1)


def test_wrdata_wrong_width_raises():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_good.txt", 2)


def test_wrdata_missing_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_deck_runs_and_missing_figure_raises(tmp_path):
    text = (CASES / "divider.sp").read_text()
    figures = run_deck(text, tmp_path, "divider", expect=["vmid"])
    assert figures["vmid"] == pytest.approx(0.6, rel=1e-6)
    with pytest.raises(SimulationError):
        run_deck(text, tmp_path, "divider", expect=["vmid", "absent"])


def test_broken_deck_raises(tmp_path):
    with pytest.raises(SimulationError):
        run_deck((CASES / "broken.sp").read_text(), tmp_path, "broken")
