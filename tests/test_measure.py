# ----------------------------------------------------------------------------
# test_measure.py : known-answer tests of the measurement code
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from sunlath import measure
from sunlath.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ragged_time(stop, points, seed=7):
    """Uneven steps, as a variable-step transient gives."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * stop / t[-1]


# ---------------------------------------------------------------- tones
def test_tone_amplitude():
    t = ragged_time(40e-6, 40000)
    v = 0.6 + 0.0123 * np.sin(2 * np.pi * 150e3 * t + 0.4)
    assert measure.tone(t, v, 150e3, 15e-6, 35e-6) == pytest.approx(0.0123, rel=1e-3)


def test_tone_needs_whole_periods():
    t = np.linspace(0, 40e-6, 20001)
    v = np.sin(2 * np.pi * 150e3 * t)
    with pytest.raises(MeasureError):
        measure.tone(t, v, 150e3, 15e-6, 34e-6)


def two_tone_record(a_low, a_high, a1=4.0, a3=-0.8):
    """Cubic stage y = a1 x + a3 x^3 driven by tones at 3 and 5.5 MHz."""
    t = ragged_time(6e-6, 200000)
    x = a_low * np.cos(2 * np.pi * 3e6 * t) + a_high * np.cos(2 * np.pi * 5.5e6 * t + 0.3)
    return t, a1 * x + a3 * x ** 3


def test_two_tone_known_levels():
    t, y = two_tone_record(0.02, 0.02)
    low, high, im3, f_im3 = measure.two_tone(t, y, 3e6, 5.5e6, 2e-6, 6e-6)
    assert f_im3 == pytest.approx(0.5e6)
    assert im3 == pytest.approx(0.75 * 0.8 * 0.02 ** 3, rel=2e-3)
    assert low == pytest.approx(4 * 0.02, rel=1e-2)


def drifting_record(ramp):
    """The cubic stage's output on a DC that ramps by ramp volts a microsecond."""
    t = ragged_time(8e-6, 260000)
    x = 0.02 * np.cos(2 * np.pi * 3e6 * t) + 0.02 * np.cos(2 * np.pi * 5.5e6 * t + 0.3)
    return t, 4.0 * x - 0.8 * x ** 3 + 0.6 + ramp * 1e6 * t


def test_two_tone_drift_removed():
    t, y = drifting_record(20e-6)
    low, high, im3, _ = measure.two_tone(t, y, 3e6, 5.5e6, 5e-6, 7e-6, drift=True)
    assert im3 == pytest.approx(0.75 * 0.8 * 0.02 ** 3, rel=2e-3)
    assert low == pytest.approx(4 * 0.02, rel=1e-2)
    assert high == pytest.approx(4 * 0.02, rel=1e-2)


def test_two_tone_drift_leaks_without_removal():
    # a ramp of 40 uV over the window puts 40/pi uV into the product's bin
    t, y = drifting_record(20e-6)
    _, _, im3, _ = measure.two_tone(t, y, 3e6, 5.5e6, 5e-6, 7e-6)
    assert im3 > 2 * 0.75 * 0.8 * 0.02 ** 3


def test_two_tone_drift_removal_keeps_a_steady_record():
    t, y = drifting_record(0.0)
    plain = measure.two_tone(t, y, 3e6, 5.5e6, 5e-6, 7e-6)
    removed = measure.two_tone(t, y, 3e6, 5.5e6, 5e-6, 7e-6, drift=True)
    assert removed[:3] == pytest.approx(plain[:3], rel=1e-3)


def test_two_tone_drift_needs_record_beyond_window():
    t, y = drifting_record(20e-6)
    with pytest.raises(MeasureError):
        measure.two_tone(t, y, 3e6, 5.5e6, 6e-6, 8e-6, drift=True)


@pytest.mark.parametrize("tones", [(3e6, 5.5e6), (5.5e6, 3e6)])
def test_two_tone_unequal_levels(tones):
    t, y = two_tone_record(0.03, 0.01, a3=0.0)
    low, high, _, _ = measure.two_tone(t, y, *tones, 2e-6, 6e-6)
    assert low == pytest.approx(4 * 0.03, rel=1e-3)
    assert high == pytest.approx(4 * 0.01, rel=1e-3)


def test_two_tone_swapped_order():
    t, y = two_tone_record(0.02, 0.01)
    forward = measure.two_tone(t, y, 3e6, 5.5e6, 2e-6, 6e-6)
    swapped = measure.two_tone(t, y, 5.5e6, 3e6, 2e-6, 6e-6)
    assert swapped == pytest.approx(forward)


def test_iip3_of_cubic_stage():
    a1, a3 = 4.0, -0.8
    true_iip3 = measure.dbv(math.sqrt(4 / 3 * a1 / abs(a3)))
    t, y = two_tone_record(0.02, 0.02, a1, a3)
    _, _, im3, _ = measure.two_tone(t, y, 3e6, 5.5e6, 2e-6, 6e-6)
    assert measure.iip3_dbv(0.02, 0.02, im3, a1) == pytest.approx(true_iip3, abs=0.05)


@pytest.mark.parametrize("a_low, a_high", [(0.03, 0.01), (0.01, 0.03)])
def test_iip3_unequal_tones_both_orders(a_low, a_high):
    a1, a3 = 4.0, -0.8
    true_iip3 = measure.dbv(math.sqrt(4 / 3 * a1 / abs(a3)))
    t, y = two_tone_record(a_low, a_high, a1, a3)
    _, _, im3, _ = measure.two_tone(t, y, 5.5e6, 3e6, 2e-6, 6e-6)
    assert measure.iip3_dbv(a_low, a_high, im3, a1) == pytest.approx(true_iip3, abs=0.05)


def test_dbv_is_rms():
    assert measure.dbv(math.sqrt(2)) == pytest.approx(0.0)
    assert measure.dbv(0.0316228 * math.sqrt(2)) == pytest.approx(-30.0, abs=1e-4)


# ---------------------------------------------------------------- noise
def test_integrate_flat_noise():
    freq = np.logspace(3, 7, 201)
    density = np.full_like(freq, 10e-9)
    total = measure.integrate_noise(freq, density, 1e3, 1e6)
    assert total == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_integrate_sloped_noise():
    freq = np.linspace(1e3, 2e6, 20001)
    density = 1e-9 * np.sqrt(freq / 1e3)             # power rises linearly
    total = measure.integrate_noise(freq, density, 1e3, 1e6)
    exact = math.sqrt(1e-18 / 1e3 * (1e6 ** 2 - 1e3 ** 2) / 2)
    assert total == pytest.approx(exact, rel=1e-6)


def test_integrate_rejects_band_outside():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        measure.integrate_noise(freq, np.ones_like(freq), 1e2, 1e6)


def test_integrate_rejects_nan():
    freq = np.logspace(3, 6, 31)
    density = np.ones_like(freq)
    density[4] = np.nan
    with pytest.raises(MeasureError):
        measure.integrate_noise(freq, density, 1e3, 1e6)


# ---------------------------------------------------------------- choices
@pytest.mark.parametrize("a, b, expect", [(0.97, 1.04, 0.04), (1.04, 0.97, 0.04),
                                          (0.94, 1.02, -0.06), (1.02, 0.94, -0.06)])
def test_worse_error_both_orders(a, b, expect):
    assert measure.worse_error(a, b, 1.0) == pytest.approx(expect)


def test_ripple_of_peaking_response():
    freq = np.logspace(5, np.log10(3e6), 400)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 1e6
    q = 1.2
    gain = 20 * np.log10(abs(w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)))
    ripple, swing = measure.ripple(freq, gain)
    exact = 20 * np.log10(q / math.sqrt(1 - 1 / (4 * q * q))) - gain[0]
    assert ripple == pytest.approx(exact, abs=0.01)
    assert swing == pytest.approx(gain[freq <= 800e3].max() - gain[0], abs=1e-9)


def test_ripple_of_falling_response_is_zero():
    freq = np.logspace(5, np.log10(3e6), 200)
    gain = -10 * np.log10(1 + (freq / 1e6) ** 8)
    assert measure.ripple(freq, gain)[0] == pytest.approx(0.0, abs=1e-12)


def test_ripple_needs_the_corner():
    freq = np.logspace(5, 6, 50)
    with pytest.raises(MeasureError):
        measure.ripple(freq, np.zeros_like(freq))


# ---------------------------------------------------------------- records
def test_read_wrdata():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["time", "v(outp)"])
    assert data["time"][-1] == pytest.approx(3e-9)
    assert data["v(outp)"][1] == pytest.approx(0.61)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt",
                                  "wrdata_truncated.txt", "no_such_file.txt"])
def test_read_wrdata_bad(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name), ["time", "v(outp)"])


def test_tone_of_record_stopped_early():
    t = np.linspace(0, 25e-6, 20001)
    v = np.sin(2 * np.pi * 150e3 * t)
    with pytest.raises(MeasureError):
        measure.tone(t, v, 150e3, 15e-6, 35e-6)


def test_tone_rejects_nan():
    t = np.linspace(0, 40e-6, 20001)
    v = np.sin(2 * np.pi * 150e3 * t)
    v[15000] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(t, v, 150e3, 15e-6, 35e-6)


def test_read_values_missing_name(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("gain_im3 = 1.25\n")
    assert measure.read_values(str(path), ["gain_im3"]) == {"gain_im3": 1.25}
    with pytest.raises(MeasureError):
        measure.read_values(str(path), ["gain_im3", "gain_floor"])


def test_read_wrdata_missing_column():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["time", "v(outn)"])


# ---------------------------------------------------------------- noise parts
def test_refer_noise():
    parts = measure.read_noise_parts(os.path.join(CASES, "noise_parts.txt"))
    total, gain, ranked = measure.refer_noise(parts)
    assert total == pytest.approx(1e-9)
    assert gain == pytest.approx(50)
    assert ranked[0] == ("xa.xm1", pytest.approx(0.8e-9))
    assert ranked[1] == ("xa.xr1", pytest.approx(0.6e-9))
    assert ranked[2] == ("r9", 0.0)


def test_refer_noise_garbled():
    with pytest.raises(MeasureError):
        measure.read_noise_parts(os.path.join(CASES, "noise_parts_garbled.txt"))


def test_refer_noise_element_missing():
    parts = measure.read_noise_parts(os.path.join(CASES, "noise_parts_missing.txt"))
    with pytest.raises(MeasureError):
        measure.refer_noise(parts)


# ---------------------------------------------------------------- loops
def two_pole_loop(freq, a0=1000.0, p1=1e4, p2=40e6):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_two_poles():
    freq = np.logspace(1, 9, 1601)
    t = two_pole_loop(freq)
    unity = freq[np.argmin(abs(abs(t) - 1))]
    exact = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 40e6))
    assert measure.phase_margin(freq, t) == pytest.approx(exact, abs=0.3)


def test_phase_margin_with_delay():
    freq = np.logspace(1, 9, 1601)
    t = two_pole_loop(freq) * np.exp(-2j * np.pi * freq * 20e-9)
    unity = freq[np.argmin(abs(abs(t) - 1))]
    exact = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 40e6) + 2 * np.pi * unity * 20e-9)
    assert exact < 20
    assert measure.phase_margin(freq, t) == pytest.approx(exact, abs=0.5)


def test_phase_margin_at_twenty_points_a_decade():
    freq = np.logspace(1, 9, 161)
    dense = np.logspace(1, 9, 160001)
    exact = measure.phase_margin(dense, two_pole_loop(dense, p2=4e6))
    assert measure.phase_margin(freq, two_pole_loop(freq, p2=4e6)) == pytest.approx(exact, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_takes_the_worse_crossing(order):
    # |T| falls through one at 1 kHz (90 deg of margin) and again at 1 MHz (20 deg)
    freq = np.logspace(1, 9, 801)
    magnitude = np.interp(np.log10(freq), [1, 3, 4, 5, 6, 7, 9], [100, 1, 0.5, 4, 1, 0.1, 0.01])
    phase = np.interp(np.log10(freq), [1, 3, 5, 6, 9], [0, -90, -130, -160, -200])
    gain = magnitude * np.exp(1j * np.radians(phase))
    if order < 0:
        # the same crossings with the worse one first
        phase = np.interp(np.log10(freq), [1, 3, 5, 6, 9], [0, -160, -130, -90, -200])
        gain = magnitude * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(freq, gain) == pytest.approx(20, abs=0.5)


# ---------------------------------------------------------------- ngspice logs
def test_ngspice_errors_found():
    log = ["Doing analysis at TEMP = 27.000000\n",
           "tune search: code 7 worse f3db error 0.177324\n",
           "Error: measure  f3  when(WHEN) : out of interval\n",
           "Error: no such device or model name vprb\n",
           "Warning from checkvalid: vector nonode is not available or has zero length.\n",
           " meas ac f3 when gain_db=-3 fall=1 failed!\n",
           "run simulation(s) aborted\n"]
    assert [number for number, _ in measure.ngspice_errors(log)] == [3, 4, 5, 6, 7]


def test_ngspice_errors_none():
    log = ["Note: Simulation executed from .control section\n", "tune_code = 14\n",
           "tune search: code 0 worse f3db error 0.405636\n"]
    assert measure.ngspice_errors(log) == []


def test_phase_margin_of_loop_starting_past_minus_90():
    # dominant pole at 1 kHz, sweep from 100 kHz: the phase starts just past -90 deg
    freq = np.logspace(5, 9, 81)
    t = two_pole_loop(freq, a0=1e5, p1=1e3, p2=4e6)
    assert t[0].real < 0
    unity = freq[np.argmin(abs(abs(t) - 1))]
    exact = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 4e6))
    assert measure.phase_margin(freq, t) == pytest.approx(exact, abs=1.0)


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(1, 9, 201)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -two_pole_loop(freq))


def test_loop_gain_from_injections():
    t = 2.6 - 1.1j
    z_ratio = 0.07 + 0.02j
    tv = t * (1 + z_ratio) + z_ratio
    ti = t * (1 + 1 / z_ratio) + 1 / z_ratio
    assert measure.loop_gain(tv, ti) == pytest.approx(t)
