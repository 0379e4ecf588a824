# ==============================================================================
# test_post.py   Transient bench figures from known records
# ==============================================================================

import numpy as np
import pytest

from arita import post
from arita.runner import SimulationError


def write_record(path, time, *columns):
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.column_stack(data))


def test_typ_tran_gain_and_power(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 150 / 200e6, 150 * 100 + 1)
    phase = 2 * np.pi * 200e6 * time
    write_record(tmp_path / "typ_tran.txt", time,
                 2e-3 * np.sin(phase), 0.5 + 2e-2 * np.sin(phase - 1.0), np.full_like(time, -2e-3))
    post.typ_tran(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(20.0, abs=0.01)
    assert float(figures["power_mw"]) == pytest.approx(3.6, rel=1e-3)


def startup_record(path, ramp, final):
    time = np.linspace(0, ramp + 40e-6, 5001)
    rising = np.clip(time / ramp, 0, 1)
    columns = [final * rising, 0.9 * rising, 0.9 * rising, 0.5 * rising]
    write_record(path, time, *columns)


def test_startup_settled_and_dead(tmp_path, capsys):
    startup_record(tmp_path / "startup_10u.txt", 10e-6, 10e-6)
    startup_record(tmp_path / "startup_1m.txt", 1e-3, 0.0)
    post.startup(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["startup_10u_us"]) == pytest.approx(0.0, abs=0.01)
    assert figures["startup_1m_started"] == "0"
    assert float(figures["startup_1m_us"]) == pytest.approx(40.0, rel=1e-6)
    assert float(figures["settle_us"]) == pytest.approx(40.0, rel=1e-6)


def test_startup_missing_record_fails(tmp_path):
    startup_record(tmp_path / "startup_10u.txt", 10e-6, 10e-6)
    with pytest.raises(SimulationError):
        post.startup(tmp_path)


def test_stability_needs_every_case(tmp_path):
    time = np.linspace(0, 200e-9, 2001)
    write_record(tmp_path / "stability_g0_a0_b0.txt", time, np.sin(time))
    with pytest.raises(SimulationError):
        post.stability(tmp_path)


def test_stability_picks_worst_in_both_orders(tmp_path, capsys):
    time = np.linspace(0, 200e-9, 8001)
    after = np.clip(time - 20e-9, 0, None)
    cases = [(gm, ca, cb) for ca in (0, 15) for cb in (0, 15) for gm in range(8)]
    for index, (gm, ca, cb) in enumerate(cases):
        tau = 30e-9 if (gm, ca, cb) == (5, 15, 0) else 10e-9
        ring = np.where(time >= 20e-9, np.exp(-after / tau) * np.sin(2 * np.pi * 200e6 * after), 0.0)
        write_record(tmp_path / f"stability_g{gm}_a{ca}_b{cb}.txt", time, ring)
    post.stability(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (figures["worst_gm_code"], figures["worst_ca_code"], figures["worst_cb_code"]) == ("5", "15", "0")
    # 160 ns between the windows at tau = 30 ns
    assert float(figures["decay_db"]) == pytest.approx(20 * np.log10(np.exp(160e-9 / 30e-9)), rel=0.05)


def test_compression_stage_figures(tmp_path, capsys):
    time = np.linspace(0, 300e-9, 12001)
    phase = 2 * np.pi * 200e6 * time
    for index, level in enumerate([1e-3, 2e-3]):
        t1 = 10 * level
        t2 = 3 * t1 * (1 - 0.1 * index)
        node1 = 0.5 * t2
        write_record(tmp_path / f"compression_{index}.txt", time,
                     level * np.cos(phase), t1 * np.cos(phase), t2 * np.cos(phase - np.radians(220)),
                     0.8 * t2 * np.cos(phase), node1 * np.cos(phase),
                     240e-6 + 3e-3 * node1 * np.cos(phase), 50e-6 + 0.3e-3 * t2 * np.cos(phase),
                     np.full_like(time, 0.2))
    post.compression(tmp_path)
    figures = {key: float(value) for key, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["l0_stage1_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["l0_stage2_db"] == pytest.approx(20 * np.log10(3), abs=0.01)
    assert figures["l1_stage2_db"] == pytest.approx(20 * np.log10(2.7), abs=0.01)
    # a lag of 220 degrees reads as a lead of 140
    assert figures["l0_stage2_deg"] == pytest.approx(140.0, abs=0.2)
    assert figures["l0_gm2_ms"] == pytest.approx(3.0, rel=1e-3)
    assert figures["l1_gm1_ms"] == pytest.approx(0.3, rel=1e-3)
    assert figures["l0_m4_min_ua"] == pytest.approx(240 - 3e-3 * 15e-3 * 1e6, rel=1e-3)


def test_compression_needs_records(tmp_path):
    with pytest.raises(SimulationError):
        post.compression(tmp_path)
