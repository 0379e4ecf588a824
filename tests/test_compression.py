# ==============================================================================
# test_compression.py   Large-signal figures and the codes they are read at
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from arita import compression, measure, search, trim
from arita.runner import SimulationError

CLOCK_HZ = 200e6


def tones(levels, gain, phase_deg=None):
    """Phasors of source, output and t2 (1.25 out) at each level."""
    levels = np.asarray(levels)
    phase = np.zeros_like(levels) if phase_deg is None else np.radians(phase_deg(levels))
    out = gain(levels) * np.exp(1j * phase)
    return np.column_stack([levels + 0j, out, 1.25 * out])


LEVELS = np.geomspace(0.05e-3, 16e-3, 60)


# ------------------------------------------------------------------------------
# Figures of one sweep
# ------------------------------------------------------------------------------

def test_cubic_compression_point():
    a, b = 30.0, 3.0e5
    figures = compression.large_signal(tones(LEVELS, lambda x: a * x - b * x**3))
    point_in = np.sqrt((1 - 10 ** (-1 / 20)) * a / b)
    assert figures["in_p1db_mv"] == pytest.approx(point_in * 1e3, rel=0.03)
    assert figures["op1db_mv"] == pytest.approx(point_in * a * 10 ** (-1 / 20) * 1e3, rel=0.03)
    assert figures["t2_p1db_mv"] == pytest.approx(1.25 * figures["op1db_mv"], rel=0.03)
    assert figures["expansion_db"] == 0


def test_expansion_before_compression():
    # gain rises by about 0.8 dB near 2 mV before it falls away
    def gain(x):
        return 30 * x * (1 + 0.1 * np.exp(-((np.log(x / 2e-3)) ** 2))) * (1 - (x / 10e-3) ** 2 * 0.5)
    figures = compression.large_signal(tones(LEVELS, gain))
    rise = 20 * np.log10(gain(2e-3) / 2e-3 / 30)
    assert figures["expansion_db"] == pytest.approx(rise, abs=0.05)
    assert figures["expansion_db"] > 0.5


def test_phase_drift_up_to_the_point():
    a, b = 30.0, 3.0e5
    figures = compression.large_signal(tones(LEVELS, lambda x: a * x - b * x**3, lambda x: 2000 * x))
    point_in = figures["in_p1db_mv"] * 1e-3
    assert figures["am_pm_deg"] == pytest.approx(2000 * (point_in - 0.2e-3), rel=0.01)


def test_no_compression_raises():
    with pytest.raises(measure.MeasurementError):
        compression.large_signal(tones(LEVELS, lambda x: 30 * x))


def test_sweep_records_read_by_name(tmp_path):
    time = np.linspace(0, 300e-9, 12001)
    phase = 2 * np.pi * CLOCK_HZ * time
    for index, level in enumerate([0.5e-3, 1e-3, 2e-3, 3e-3, 5e-3, 8e-3]):
        out = 30 * level - 3e5 * level**3
        columns = [level * np.sin(phase), out * np.sin(phase - 0.3), 1.25 * out * np.sin(phase)]
        for name in ("p1db", "nominal"):
            data = np.column_stack([column for wave in columns for column in (time, wave)])
            np.savetxt(tmp_path / f"{name}_{index}.txt", data)
    found = compression.read_sweep(tmp_path, "p1db")
    assert len(found) == 6
    assert np.abs(found[:, 0]) == pytest.approx([0.5e-3, 1e-3, 2e-3, 3e-3, 5e-3, 8e-3], rel=1e-3)
    with pytest.raises(SimulationError):
        compression.read_sweep(tmp_path, "absent")


# ------------------------------------------------------------------------------
# Recovery after the overdrive
# ------------------------------------------------------------------------------

def test_recovery_of_an_exponential_envelope():
    end, tau, reference = 1e-6, 40e-9, 27e-3
    time = np.arange(0, 1.6e-6, 50e-12)
    envelope = np.where(time < end, 0.12, reference * (1 - 0.9 * np.exp(-(time - end) / tau)))
    output = envelope * np.sin(2 * np.pi * CLOCK_HZ * time)
    settle, recovered = compression.recovery_time(time, output, end, reference)
    expected = -tau * np.log((1 - 10 ** (-1 / 20)) / 0.9)
    assert recovered
    assert settle == pytest.approx(expected, abs=5e-9)


def test_recovery_not_reached_in_the_window():
    end, reference = 1e-6, 27e-3
    time = np.arange(0, 1.2e-6, 50e-12)
    output = np.where(time < end, 0.12, 0.5 * reference) * np.sin(2 * np.pi * CLOCK_HZ * time)
    settle, recovered = compression.recovery_time(time, output, end, reference)
    assert not recovered
    assert settle == pytest.approx(time[-1] - end)


# ------------------------------------------------------------------------------
# Codes: the bench's own trim search, as the trim bench runs it
# ------------------------------------------------------------------------------

def deck_codes(text):
    """Codes that a deck's alter lines set before its operating point."""
    values = dict(re.findall(r"alter v(\w+) dc = (\S+)", text.split("\nop\n")[0]))
    codes = {}
    for name, width in trim.CODE_WIDTHS:
        bits = [float(values[pin]) > 0 for pin in trim.code_pins(name, width)]
        codes[name] = int("".join("1" if bit else "0" for bit in bits), 2)
    return codes


@pytest.mark.parametrize("bench", ["p1db", "stages"])
def test_bench_reads_at_the_trim_search_codes(bench, tmp_path, monkeypatch):
    found = {"gm": 3, "ca": 6, "cb": 5}
    calls, decks = [], []

    def fake_search(setting):
        calls.append(setting)
        return dict(found), (200.0, 30.0)

    def fake_run(text, workdir, name, expect=()):
        decks.append((name, text))
        raise SimulationError("stopped after the first deck")

    monkeypatch.setattr(trim, "run_search", fake_search)
    monkeypatch.setattr(compression, "run_deck", fake_run)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert compression.main([bench]) == 1
    assert len(calls) == 1
    assert deck_codes(decks[0][1]) == found


def test_nominal_sweep_at_the_nominal_codes(tmp_path, monkeypatch):
    setting = type("Setting", (), {"header": "h", "netlist": "n", "vdd": 1.8, "workdir": tmp_path})()
    text = compression.deck(setting, "nominal", dict(search.NOMINAL), "vsrc src 0 sin(0 1m 2e8)", "")
    assert deck_codes(text) == dict(search.NOMINAL)
    assert Path(trim.ROOT / "cells" / "arita.spice").exists()
