# ----------------------------------------------------------------------------
# test_sfdr.py : known-answer tests of the SFDR sweep's measures
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from sunlath import measure, sfdr
from sunlath.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
CURRENTS = [5e-6, 7.5e-6, 10e-6, 15e-6, 20e-6]


# ---------------------------------------------------------------- relation
def test_power_law_known_answer():
    values = [3e-3 * (current / 10e-6) ** -1.5 for current in CURRENTS]
    reference, exponent, residual = sfdr.power_law(CURRENTS, values)
    assert reference == pytest.approx(3e-3, rel=1e-9)
    assert exponent == pytest.approx(-1.5, abs=1e-9)
    assert residual < 1e-9


def test_power_law_rising_and_residual():
    values = [2e8 * (current / 10e-6) ** 0.5 for current in CURRENTS]
    values[0] *= 1.1
    reference, exponent, residual = sfdr.power_law(CURRENTS, values)
    assert 0.3 < exponent < 0.5
    assert residual > 0.01


@pytest.mark.parametrize("currents, values", [
    ([5e-6, 10e-6], [1.0, 2.0]),
    ([5e-6, 10e-6, 20e-6], [1.0, 0.0, 2.0]),
    ([5e-6, 10e-6, 20e-6], [1.0, float("nan"), 2.0]),
    ([5e-6, 5e-6, 20e-6], [1.0, 2.0, 3.0]),
    ([5e-6, 10e-6, 20e-6], [1.0, 2.0]),
])
def test_power_law_refuses(currents, values):
    with pytest.raises(MeasureError):
        sfdr.power_law(currents, values)


def test_evaluate_inside_and_outside():
    law = (2.0, -1.0, 0.0)
    assert sfdr.evaluate(law, 20e-6, (5e-6, 20e-6)) == pytest.approx(1.0)
    assert sfdr.evaluate(law, 5e-6, (5e-6, 20e-6)) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        sfdr.evaluate(law, 30e-6, (5e-6, 20e-6))


def test_split_keeps_shares():
    currents = sfdr.split(50e-6, {"lpf1": 2, "pga1": 1, "lpf2": 1, "pga2": 1})
    assert currents["lpf1"] == pytest.approx(20e-6)
    assert currents["pga2"] == pytest.approx(10e-6)
    assert sum(currents.values()) == pytest.approx(50e-6)
    with pytest.raises(MeasureError):
        sfdr.split(50e-6, {"lpf1": 1, "pga1": 0})
    with pytest.raises(MeasureError):
        sfdr.split(0.0, {"lpf1": 1})


# ---------------------------------------------------------------- SFDR
def test_noise_dbv_flat_record():
    record = measure.read_wrdata(os.path.join(CASES, "sfdr_noise_flat.txt"), ["frequency", "inoise_spectrum"])
    value = sfdr.noise_dbv(record["frequency"], record["inoise_spectrum"])
    assert value == pytest.approx(20 * math.log10(1e-7 * math.sqrt(9e5)), abs=1e-6)


def test_noise_dbv_short_record_fails():
    record = measure.read_wrdata(os.path.join(CASES, "sfdr_noise_short.txt"), ["frequency", "inoise_spectrum"])
    with pytest.raises(MeasureError):
        sfdr.noise_dbv(record["frequency"], record["inoise_spectrum"])


def test_noise_dbv_missing_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "sfdr_noise_none.txt"), ["frequency", "inoise_spectrum"])


def test_sfdr_known_answer_and_sign():
    assert sfdr.sfdr_db(10.0, -50.0) == pytest.approx(40.0)
    assert sfdr.sfdr_db(-50.0, 10.0) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        sfdr.sfdr_db(float("inf"), -50.0)


def test_floor_margin_both_orders():
    assert sfdr.floor_margin(30.0, 45.0) == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        sfdr.floor_margin(40.0, 45.0)
    with pytest.raises(MeasureError):
        sfdr.floor_margin(45.0, 30.0)


def test_best_both_orders_and_gaps():
    assert sfdr.best([1.0, 2.0], [60.0, 61.0]) == (2.0, 61.0)
    assert sfdr.best([1.0, 2.0], [61.0, 60.0]) == (1.0, 61.0)
    assert sfdr.best([1.0, 2.0, 3.0], [60.0, None, 59.0]) == (1.0, 60.0)
    with pytest.raises(MeasureError):
        sfdr.best([1.0, 2.0], [None, None])
    with pytest.raises(MeasureError):
        sfdr.best([1.0, 2.0], [60.0])


def test_power_law_recovers_exponent_of_noisy_points():
    rng = np.random.default_rng(1)
    values = [5e-9 * (current / 10e-6) ** -0.5 * (1 + 0.01 * rng.standard_normal()) for current in CURRENTS]
    _, exponent, _ = sfdr.power_law(CURRENTS, values)
    assert exponent == pytest.approx(-0.5, abs=0.05)


# ---------------------------------------------------------------- records
def test_detrended_keeps_tone_and_flattens_drift():
    t = np.linspace(0.0, 6e-6, 6001)
    span = 2e-6
    v = 1e-3 * np.sin(2 * np.pi * 3e6 * t) + 5e8 * t ** 2
    times, flat = sfdr.detrended(t, v, span)
    assert times[0] == pytest.approx(1e-6) and times[-1] == pytest.approx(5e-6)
    tone = flat - np.mean(flat)
    assert np.max(np.abs(tone)) == pytest.approx(1e-3, rel=1e-3)
    # the drift a t^2 leaves -a span^2 / 12, a constant
    assert np.mean(flat) == pytest.approx(-5e8 * span ** 2 / 12, rel=1e-3)


def test_detrended_refuses_short_or_garbled_records():
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError):
        sfdr.detrended(t, np.zeros_like(t), 2e-6)
    v = np.zeros_like(t)
    v[5] = float("nan")
    with pytest.raises(MeasureError):
        sfdr.detrended(t, v, 0.5e-6)
    with pytest.raises(MeasureError):
        sfdr.detrended(t[::-1], v, 0.5e-6)
