# ----------------------------------------------------------------------------
# measure.py : spectra, tones, IM3 and noise integration
# ----------------------------------------------------------------------------
"""Measurements on ngspice records, shared by the testbench post-processors."""

import math

import numpy as np


class MeasureError(ValueError):
    """A record that can't be measured as asked."""


# ---------------------------------------------------------------- records
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header's names. Every name asked
    for must be present and every row must parse, or MeasureError is raised.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = []
            for number, line in enumerate(handle, start=2):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != len(header):
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError as error:
                    raise MeasureError(f"{path}:{number}: {error}") from None
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header:
        raise MeasureError(f"{path}: no header line")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in header}


# ngspice goes on after a failed meas, a bad alter or a missing vector, and
# still exits 0, so its log is read for these lines.
ERROR_MARKS = ("error", "warning from checkvalid")
ERROR_ENDINGS = ("failed!", "aborted")


def ngspice_errors(lines):
    """Lines of an ngspice log that report an error, numbered from 1."""
    found = []
    for number, line in enumerate(lines, start=1):
        text = line.strip().lower()
        if text.startswith(ERROR_MARKS) or text.endswith(ERROR_ENDINGS):
            found.append((number, line.rstrip("\n")))
    return found


# ---------------------------------------------------------------- tones
def _window(t, v, t_start, t_stop, base_hz, points):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value records differ in shape")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError("record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside the record")
    periods = (t_stop - t_start) * base_hz
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.6f} periods of {base_hz:g} Hz, not a whole number")
    grid = t_start + (t_stop - t_start) * np.arange(points) / points
    return grid, np.interp(grid, t, v)


def _bin(samples, cycles):
    spectrum = np.fft.rfft(samples) / len(samples)
    return 2 * abs(spectrum[cycles])


def tone(t, v, freq, t_start, t_stop, points=8192):
    """Peak amplitude at freq from a window of whole periods (rectangular, coherent)."""
    _, samples = _window(t, v, t_start, t_stop, freq, points)
    cycles = int(round((t_stop - t_start) * freq))
    if cycles >= points // 2:
        raise MeasureError("too few points for this tone")
    return _bin(samples, cycles)


def _moving_mean(t, v, times, span):
    """Mean of the record over span centred on each of times (trapezoidal)."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return (np.interp(times + span / 2, t, area) - np.interp(times - span / 2, t, area)) / span


def two_tone(t, v, f_a, f_b, t_start, t_stop, points=16384, drift=False):
    """Peak amplitudes of both tones and of the low third-order product.

    The product read is 2*f_low - f_high, whichever order the tones are given in.
    With drift, the mean over one window length centred on each point is taken
    out first. That mean holds none of the window's harmonics, so the tones and
    the product keep their levels, while a settling DC, which would leak into
    the first bins as 1/k, is removed. The record must then reach half a window
    beyond each end. Returns (amp_low, amp_high, amp_im3, f_im3).
    """
    f_low, f_high = sorted((float(f_a), float(f_b)))
    if f_low <= 0 or f_low == f_high:
        raise MeasureError("two distinct positive tones are needed")
    f_im3 = 2 * f_low - f_high
    if f_im3 <= 0:
        raise MeasureError("the low third-order product falls at or below DC")
    span = t_stop - t_start
    bins = [span * f for f in (f_low, f_high, f_im3)]
    if any(abs(b - round(b)) > 1e-6 for b in bins):
        raise MeasureError("window does not hold whole periods of both tones and the product")
    base = 1 / span
    grid, samples = _window(t, v, t_start, t_stop, base, points)
    if max(bins) >= points // 2:
        raise MeasureError("too few points for these tones")
    if drift:
        t = np.asarray(t, dtype=float)
        if t_start - span / 2 < t[0] or t_stop + span / 2 > t[-1]:
            raise MeasureError("drift removal needs the record half a window beyond each end")
        samples = samples - _moving_mean(t, np.asarray(v, dtype=float), grid, span)
    return (_bin(samples, int(round(bins[0]))), _bin(samples, int(round(bins[1]))),
            _bin(samples, int(round(bins[2]))), f_im3)


def dbv(peak):
    """Level in dBV (rms) of a sine of the given peak amplitude."""
    if peak <= 0:
        raise MeasureError("a level of zero or less has no dBV value")
    return 20 * math.log10(peak / math.sqrt(2))


def iip3_dbv(in_low, in_high, out_im3, gain_im3):
    """Input IIP3 in dBV from peak amplitudes.

    in_low and in_high are the tones at the input (the low one is doubled in the
    product 2*f_low - f_high), out_im3 the product at the output and gain_im3 the
    linear gain at the product's frequency, which refers it to the input.
    """
    if gain_im3 <= 0:
        raise MeasureError("gain at the product must be positive")
    im3_in = out_im3 / gain_im3
    return (2 * dbv(in_low) + dbv(in_high) - dbv(im3_in)) / 2


# ---------------------------------------------------------------- noise
def integrate_noise(freq, density, f_start, f_stop):
    """RMS noise from a spectral density (V/rtHz) over f_start to f_stop.

    The density squared is integrated by the trapezoid rule on the given points,
    which must cover the band.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.ndim != 1 or len(freq) < 2:
        raise MeasureError("frequency and density records differ or are too short")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("density holds a negative or non-finite value")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not increasing")
    if f_start < freq[0] or f_stop > freq[-1] or f_stop <= f_start:
        raise MeasureError(f"band {f_start:g} to {f_stop:g} Hz lies outside the record")
    inside = (freq > f_start) & (freq < f_stop)
    grid = np.concatenate(([f_start], freq[inside], [f_stop]))
    power = np.interp(grid, freq, density ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def read_values(path, names):
    """Numbers printed by ngspice as 'name = value' lines; every name asked for must be there."""
    values = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip():
                    continue
                name, sep, value = line.rpartition("=")
                if not sep:
                    raise MeasureError(f"{path}:{number}: no '=' in line")
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: {value.strip()!r} is no number") from None
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def read_noise_parts(path):
    """Vectors of an ngspice noise plot, with both totals."""
    return read_values(path, ["onoise_spectrum", "inoise_spectrum"])


def refer_noise(parts, coverage=0.01):
    """Input-referred noise of each element from one frequency's noise vectors.

    An element's total is the vector that no other vector extends with '_';
    its name drops the 'onoise_' and 'n.' prefixes and the kit's inner device.
    Returns (input total, gain, [(element, input-referred density)] largest first).
    The element powers must add up to the output total within coverage.
    """
    total_out = parts["onoise_spectrum"]
    total_in = parts["inoise_spectrum"]
    if total_out <= 0 or total_in <= 0:
        raise MeasureError("noise totals must be positive")
    gain = total_out / total_in
    names = [name for name in parts if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = [name for name in names
              if not any(name[:cut] in known for cut, letter in enumerate(name) if letter == "_")]
    elements = {}
    for name in totals:
        path = name[len("onoise_"):]
        if path.startswith("n."):
            path = path[2:]
        element = path.rsplit(".", 1)[0] if "." in path else path
        elements[element] = elements.get(element, 0.0) + parts[name] ** 2
    power = sum(elements.values())
    if abs(power / total_out ** 2 - 1) > coverage:
        raise MeasureError(f"elements add up to {power ** 0.5:.4g} V/rtHz, total is {total_out:.4g}")
    ranked = sorted(((name, value ** 0.5 / gain) for name, value in elements.items()),
                    key=lambda item: -item[1])
    return total_in, gain, ranked


# ---------------------------------------------------------------- response
def ripple(freq, gain_db, f_start=100e3, pp_stop=800e3):
    """Ripple as for a Chebyshev response, and the peak-to-peak gain to pp_stop.

    The ripple is the highest gain below the -3 dB corner (taken from the gain
    at f_start) less the lowest gain from f_start up to that peak.
    """
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.shape != gain_db.shape or freq.ndim != 1 or len(freq) < 3:
        raise MeasureError("frequency and gain records differ or are too short")
    if not np.all(np.isfinite(gain_db)) or np.any(np.diff(freq) <= 0):
        raise MeasureError("gain is non-finite or frequency is not increasing")
    if abs(freq[0] - f_start) > 1e-6 * f_start or freq[-1] < pp_stop:
        raise MeasureError(f"record must start at {f_start:g} Hz and reach {pp_stop:g} Hz")
    below = np.nonzero(gain_db < gain_db[0] - 3)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls 3 dB below its value at the start")
    passband = gain_db[:below[0]]
    peak = int(np.argmax(passband))
    swing = gain_db[freq <= pp_stop]
    return float(passband[peak] - passband[:peak + 1].min()), float(swing.max() - swing.min())


# ---------------------------------------------------------------- loops
def loop_gain(tv, ti):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Least phase margin in degrees over every fall of |T| through one.

    T is the loop gain of a negative-feedback loop, so it is positive at the
    lowest frequency. The phase is unwrapped from there and the crossing is
    interpolated on log frequency.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.ndim != 1 or len(freq) < 3:
        raise MeasureError("frequency and loop-gain records differ or are too short")
    if not np.all(np.isfinite(gain)) or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain is non-finite or frequency is not increasing")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    # A loop whose op-amp pole lies below the sweep starts near -90 deg, so
    # only a start beyond 120 deg either way is taken as positive feedback.
    if gain[0].real <= -0.5 * magnitude[0]:
        raise MeasureError("loop gain is beyond 120 deg at the lowest frequency, so the loop is not negative feedback")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through one in the sweep")
    margins = []
    for k in falls:
        y0, y1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
        share = y0 / (y0 - y1)
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    return float(min(margins))


# ---------------------------------------------------------------- choices
def worse_error(value_a, value_b, target):
    """The larger distance of two values from a target, with its sign kept."""
    errors = [value_a - target, value_b - target]
    return max(errors, key=abs)

