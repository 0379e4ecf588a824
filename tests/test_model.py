# ==============================================================================
# test_model.py   Tank fits, cascade, noise referral and budget
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from arita import model, modelbench
from arita.runner import SimulationError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_fit_recovers_known_tank():
    known = model.Tank(l=400e-9, rs=5.0, gp=1 / 12e3, cp=1.5e-12)
    freq = np.linspace(0.75, 1.25, 101) * known.f0
    fitted = model.fit_tank(freq, known.admittance(freq))
    for name in ("l", "rs", "gp", "cp"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=0.01)


def test_fit_recovers_tank_with_negative_series_loss():
    known = model.Tank(l=900e-9, rs=-2.0, gp=1 / 30e3, cp=0.7e-12)
    freq = np.linspace(0.75, 1.25, 101) * known.f0
    fitted = model.fit_tank(freq, known.admittance(freq))
    assert fitted.rs == pytest.approx(-2.0, rel=0.01)
    assert fitted.l == pytest.approx(900e-9, rel=0.01)


def test_fit_rejects_a_capacitor():
    freq = np.linspace(100e6, 300e6, 21)
    with pytest.raises(model.ModelError):
        model.fit_tank(freq, 1e-5 + 2j * np.pi * freq * 1e-12)


def test_fit_rejects_nan():
    known = model.Tank(400e-9, 5.0, 1e-4, 1.5e-12)
    freq = np.linspace(150e6, 250e6, 21)
    values = known.admittance(freq)
    values[3] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_tank(freq, values)


def test_transfer_and_shunt_fits():
    freq = np.linspace(100e6, 400e6, 31)
    transfer = model.fit_transfer(freq, model.Transfer(-4.4e-3, 1.3e9)(freq))
    assert transfer.a0 == pytest.approx(-4.4e-3, rel=1e-3)
    assert transfer.fp == pytest.approx(1.3e9, rel=1e-3)
    coupled = model.fit_transfer(freq, model.Transfer(-2.3e-3, 6.3e9, 9.7e6)(freq))
    assert coupled.a0 == pytest.approx(-2.3e-3, rel=1e-3)
    assert coupled.fp == pytest.approx(6.3e9, rel=1e-2)
    assert coupled.fz == pytest.approx(9.7e6, rel=1e-2)
    shunt = model.fit_shunt(freq, model.Shunt(4e-6, 27e-15).admittance(freq))
    assert shunt.g == pytest.approx(4e-6)
    assert shunt.c == pytest.approx(27e-15)


def test_resonance_of_known_tank():
    known = model.Tank(400e-9, 0.0, 1e-4, 1.5e-12)
    freq = np.linspace(150e6, 250e6, 401)
    assert model.resonance(freq, known.admittance(freq)) == pytest.approx(known.f0, rel=1e-4)


# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------

def quiet_stage(gm, tank):
    bank = [model.Shunt(0, 0)] * model.CAP_BITS
    return model.Stage(model.Transfer(gm, 1e15), {4: tank}, bank, 7,
                       model.SeriesLoad(1e15, 1e-12, 0), model.Shunt(0, 0))


def test_two_stage_cascade_gain_at_resonance():
    tank = model.Tank(400e-9, 0.0, 1e-4, 1.5e-12)
    stage1 = quiet_stage(-4e-3, tank)
    stage2 = quiet_stage(-1e-3, tank)
    amplifier = model.Amplifier(stage1, stage2, model.Transfer(0.8, 1e15))
    gain = amplifier.response(np.array([tank.f0]), {"gm": 4, "ca": 7, "cb": 7})[0]
    assert abs(gain) == pytest.approx(40 * 10 * 0.8, rel=1e-6)
    assert gain.real > 0


def test_cascade_multiplies_in_order_free():
    freq = np.array([1e8, 2e8])
    result = model.cascade(freq, [np.array([2, 3]), np.array([5, 7])], lambda f: np.array([0.5, 0.5]))
    assert np.allclose(result, [5.0, 10.5])


def test_bank_bit_adds_its_step():
    tank = model.Tank(400e-9, 0.0, 1e-4, 1.5e-12)
    bank = [model.Shunt(0, 50e-15 * (1 << bit)) for bit in range(model.CAP_BITS)]
    stage = model.Stage(model.Transfer(1e-3, 1e15), {4: tank}, bank, 7,
                        model.SeriesLoad(1e15, 1e-12, 0), model.Shunt(0, 0))
    freq = np.array([200e6])
    step = stage.tank_admittance(freq, 4, 15) - stage.tank_admittance(freq, 4, 7)
    assert step[0].imag == pytest.approx(2 * np.pi * 200e6 * 400e-15)


def test_unknown_gm_code_fails():
    stage = quiet_stage(1e-3, model.Tank(400e-9, 0.0, 1e-4, 1.5e-12))
    with pytest.raises(model.ModelError):
        stage.gain(np.array([2e8]), 3, 7)


# ------------------------------------------------------------------------------
# Noise and budget
# ------------------------------------------------------------------------------

def test_input_noise_refers_each_part_by_its_gain():
    total, parts = model.input_noise({"a": (8e-12, "t1"), "b": (6e-9, "t2")},
                                     {"t1": 4e-3, "t2": 1000.0})
    assert parts["a"] == pytest.approx(2e-9)
    assert parts["b"] == pytest.approx(6e-12)
    assert total == pytest.approx(math.hypot(2e-9, 6e-12))


def test_input_noise_rejects_unknown_stage():
    with pytest.raises(model.ModelError):
        model.input_noise({"a": (1e-12, "t3")}, {"t1": 1.0})


def test_thermal_current_of_resistor():
    assert model.thermal_current(1 / 10e3, 27.0) == pytest.approx(1.287e-12, rel=1e-3)


def test_budget_parts_sum_to_total():
    rows, total = model.budget([("gm", -20.5), ("cap", -3.2), ("parasitics", 1.1), ("rest", None)], -25.0)
    assert total == pytest.approx(-25.0)
    assert sum(value for _, value in rows) == pytest.approx(-25.0)
    assert rows[-1] == ("rest", pytest.approx(-2.4))


def test_budget_needs_remainder_last():
    with pytest.raises(model.ModelError):
        model.budget([("gm", None), ("cap", 1.0)], 2.0)


def test_mismatch_population_is_fixed_by_seed():
    covariance = [[1e-4, 2e-5], [2e-5, 1e-4]]
    first = model.mismatch_population(covariance, 200, 7)
    again = model.mismatch_population(covariance, 200, 7)
    assert first.shape == (200, 2)
    assert np.array_equal(first, again)


# ------------------------------------------------------------------------------
# Block records
# ------------------------------------------------------------------------------

def test_block_record_reads_complex_columns():
    freq, values = modelbench.read_complex(CASES / "block_good.txt", 2)
    assert freq.tolist() == [1e8, 2e8, 3e8, 4e8]
    assert values[1, 0] == pytest.approx(0.5 - 0.25j)
    assert values[3, 1] == pytest.approx(-1 + 2j)


def test_missing_block_record_fails():
    with pytest.raises(SimulationError):
        modelbench.read_complex(CASES / "no_such_record.txt", 2)


def test_garbled_block_record_fails():
    with pytest.raises(SimulationError):
        modelbench.read_complex(CASES / "block_garbled.txt", 2)


def test_block_record_with_wrong_columns_fails():
    with pytest.raises(SimulationError):
        modelbench.read_complex(CASES / "block_good.txt", 3)


def test_noise_groups_add_device_totals():
    groups = modelbench.noise_groups((CASES / "noise_good.txt").read_text())
    assert groups["v(t1)"]["xtank1"] == pytest.approx(5e-9)
    assert groups["v(t1)"]["xgmin"] == pytest.approx(1e-9)


def test_noise_groups_that_miss_the_total_fail():
    with pytest.raises(SimulationError):
        modelbench.noise_groups((CASES / "noise_short.txt").read_text())


def test_transfer_fit_rejects_a_resonant_phase():
    freq = np.linspace(100e6, 400e6, 31)
    values = model.Transfer(-4.4e-3, 1.3e9)(freq) / (1 - (freq / 250e6) ** 2 + 1j * freq / 2.5e9)
    with pytest.raises(model.ModelError):
        model.fit_transfer(freq, values)
