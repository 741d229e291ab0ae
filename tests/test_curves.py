# ----------------------------------------------------------------------------
# test_curves.py : readers of the datasheet curves
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from sunlath import curves
from sunlath.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def gain_log(tmp_path, skip=None):
    """A gain.sp log with every pair at its nominal gain plus 0.01 g1 less 0.02 g2."""
    lines = ["Circuit: gain testbench case"]
    for g1 in range(8):
        for g2 in range(11):
            if (g1, g2) != skip:
                lines.append(f"gain: g1 {g1} g2 {g2} gain {12 + 2 * (g1 + g2) + 0.01 * g1 - 0.02 * g2:g}")
                lines.append("gain_err_db = 0")
    path = tmp_path / "gain.log"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- gain codes
def test_gain_codes_known(tmp_path):
    gains = curves.read_gain_codes(gain_log(tmp_path))
    assert gains.shape == (8, 11)
    assert gains[0, 0] == pytest.approx(12.0)
    assert gains[7, 0] == pytest.approx(26.07)
    assert gains[0, 10] == pytest.approx(31.8)
    assert gains[7, 10] - gains[7, 9] == pytest.approx(1.98)


def test_gain_codes_missing_pair(tmp_path):
    with pytest.raises(MeasureError, match="1 of 88"):
        curves.read_gain_codes(gain_log(tmp_path, skip=(3, 4)))


@pytest.mark.parametrize("name", ["gain_log_garbled.txt", "gain_log_short.txt", "gain_log_bad_code.txt",
                                  "no_such_gain.log"])
def test_gain_codes_bad(name):
    with pytest.raises(MeasureError):
        curves.read_gain_codes(os.path.join(CASES, name))


def test_gain_codes_twice(tmp_path):
    path = gain_log(tmp_path)
    path.write_text(path.read_text() + "gain: g1 2 g2 2 gain 20\n")
    with pytest.raises(MeasureError, match="twice"):
        curves.read_gain_codes(path)


# ---------------------------------------------------------------- wrdata files
def test_wakeup_wave_good():
    wave = curves.read_wakeup_wave(os.path.join(CASES, "wakeup_wave_good.txt"))
    assert list(wave) == curves.WAKEUP_COLUMNS
    assert wave["vout_d"][2] == pytest.approx(6e-3)
    assert wave["vout_cm"][1] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["wakeup_wave_backwards.txt", "wakeup_wave_no_wide.txt", "wrdata_garbled.txt",
                                  "no_such_wave.txt"])
def test_wakeup_wave_bad(name):
    with pytest.raises(MeasureError):
        curves.read_wakeup_wave(os.path.join(CASES, name))


@pytest.mark.parametrize("name", ["noise_density_negative.txt", "wrdata_good.txt", "no_such_noise.txt"])
def test_noise_density_bad(name):
    with pytest.raises(MeasureError):
        curves.read_noise_density(os.path.join(CASES, name))


def test_response_needs_gain_column():
    with pytest.raises(MeasureError):
        curves.read_response(os.path.join(CASES, "wrdata_good.txt"))


# ---------------------------------------------------------------- thinning
def test_resample_known_ramp():
    wave = curves.read_wakeup_wave(os.path.join(CASES, "wakeup_wave_good.txt"))
    thin = curves.resample(wave, 0.5e-6)
    assert len(thin["time"]) == 7
    assert thin["time"][-1] == pytest.approx(3e-6)
    assert thin["vout_d"][1] == pytest.approx(1e-3)
    assert thin["vout_d"][4] == pytest.approx(4e-3)
    assert thin["vout_cm"][1] == pytest.approx(0.55)


def test_thin_rewrites_a_readable_file(tmp_path):
    time = np.sort(np.random.default_rng(3).uniform(0, 30e-6, 5000))
    path = tmp_path / "wakeup_wave.txt"
    rows = [" ".join(curves.WAKEUP_COLUMNS)]
    rows += [f"{t:.9e} {2e3 * t:.9e} 0.6 1.2" for t in time]
    path.write_text("\n".join(rows) + "\n")
    count = curves.thin_wakeup_wave(path, step=20e-9)
    wave = curves.read_wakeup_wave(path)
    assert count == len(wave["time"]) == pytest.approx((time[-1] - time[0]) / 20e-9 + 1, abs=1)
    assert wave["vout_d"][-1] == pytest.approx(2e3 * time[-1], rel=1e-6)


def test_resample_rejects_bad_step():
    wave = curves.read_wakeup_wave(os.path.join(CASES, "wakeup_wave_good.txt"))
    with pytest.raises(MeasureError):
        curves.resample(wave, 0)
