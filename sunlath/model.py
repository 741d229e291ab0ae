# ----------------------------------------------------------------------------
# model.py : chain model parameters from block runs
# ----------------------------------------------------------------------------
"""Parameters of the chain model and its agreement with the transistors.

The op-amp model (model/sunlath_opamp.va) has the open-loop gain
A(f) = A0 / (1 + j f / fp) / (1 + j f / fnd), with GBW = A0 fp. Its third-order
term is an input error b3 vo^3, so that an inverting stage of feedback factor
beta gives a third harmonic of b3 Vo^3 / (4 |beta + 1 / A(3 j f)|) at output
amplitude Vo. The third-order fit takes A(f) with its dominant pole alone,
which at the tone's 1.5 MHz harmonic is within a few degrees.
"""

import math
import re

import numpy as np

from sunlath import measure
from sunlath.measure import MeasureError

STAGES = ("lpf1", "pga1", "lpf2", "pga2", "servo")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)
G1_LINE = re.compile(r"for G1 = (\S+) dB")
SLOPE_TOLERANCE = 0.3           # dB/dB about 3 for the third harmonic


# ---------------------------------------------------------------- values file
def read_lengths(path):
    """rppd lengths (m) of spice/values.spice and the G1 (dB) it was written for."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    lengths, g1_db = {}, None
    for number, line in enumerate(lines, start=1):
        found = G1_LINE.search(line)
        if found and line.startswith("*"):
            try:
                g1_db = float(found.group(1))
            except ValueError:
                raise MeasureError(f"{path}:{number}: G1 {found.group(1)} is not a number") from None
        if not line.lower().startswith(".param"):
            continue
        match = PARAM.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match.group(2)} is not a number") from None
        if not 0 < value < 1e-2:
            raise MeasureError(f"{path}:{number}: length {value:g} m is out of range")
        lengths[match.group(1)] = value
    if g1_db is None:
        raise MeasureError(f"{path} names no G1")
    if not lengths:
        raise MeasureError(f"{path} holds no length")
    return lengths, g1_db


def length(lengths, name):
    if name not in lengths:
        raise MeasureError(f"spice/values.spice has no {name}")
    return lengths[name]


# ---------------------------------------------------------------- chain levels
# each op-amp's input and output nodes in the chain, as ngspice flattens them
CHAIN_NODES = {
    "lpf1": (("xdut.xlpf1.ap", "xdut.xlpf1.an"), ("xdut.o1p", "xdut.o1n")),
    "pga1": (("xdut.xpga1.ap", "xdut.xpga1.an"), ("xdut.o2p", "xdut.o2n")),
    "lpf2": (("xdut.xlpf2.ap", "xdut.xlpf2.an"), ("xdut.o3p", "xdut.o3n")),
    "pga2": (("xdut.xpga2.ap", "xdut.xpga2.an"), ("outp", "outn")),
    "servo": (("xdut.xservo.gp", "xdut.xservo.gn"), ("xdut.xservo.op", "xdut.xservo.on")),
}


def common_modes(values):
    """Input and output common mode (V) of each stage's op-amp from node voltages."""
    levels = {}
    for stage, groups in CHAIN_NODES.items():
        pair = []
        for nodes in groups:
            missing = [node for node in nodes if node not in values]
            if missing:
                raise MeasureError(f"the chain's operating point has no {', '.join(missing)}")
            pair.append(sum(float(values[node]) for node in nodes) / 2)
        levels[stage] = tuple(pair)
    return levels


# ---------------------------------------------------------------- passives
def rppd_line(short_m, short_ohm, long_m, long_ohm):
    """Resistance per metre and end resistance of an rppd width from two bars."""
    if not 0 < short_m < long_m:
        raise MeasureError("the two rppd bars must have distinct positive lengths, short first")
    if not (math.isfinite(short_ohm) and math.isfinite(long_ohm)) or short_ohm <= 0:
        raise MeasureError(f"rppd bars read {short_ohm:g} and {long_ohm:g} ohm")
    per_metre = (long_ohm - short_ohm) / (long_m - short_m)
    if per_metre <= 0:
        raise MeasureError(f"the longer rppd bar reads {long_ohm:g} ohm, not more than {short_ohm:g}")
    return per_metre, short_ohm - per_metre * short_m


def capacitance(current_imag, freq):
    """Capacitance from the imaginary part of a driven plate's current at 1 V."""
    value = current_imag / (2 * math.pi * freq)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"capacitance of {value:g} F from a current of {current_imag:g} A")
    return value


# ---------------------------------------------------------------- op-amp
def one_pole(freq, mag, f_high=2e6):
    """A0 and GBW of the one-pole gain through the lowest point and f_high.

    The lowest frequency must lie well under the pole, which the caller
    checks by the ratio fp / freq[0] that is returned as well.
    """
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if freq.shape != mag.shape or freq.size < 2:
        raise MeasureError("open-loop record needs matching frequency and gain columns")
    if not np.all(np.isfinite(mag)) or np.any(mag <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("open-loop record holds a bad value")
    if not freq[0] < f_high <= freq[-1]:
        raise MeasureError(f"open-loop record does not reach {f_high:g} Hz")
    a0 = float(mag[0])
    high = float(np.exp(np.interp(math.log(f_high), np.log(freq), np.log(mag))))
    if a0 <= 1.01 * high:
        raise MeasureError(f"open-loop gain {a0:g} falls no lower at {f_high:g} Hz ({high:g})")
    pole = f_high / math.sqrt((a0 / high) ** 2 - 1)
    return a0, a0 * pole, pole / freq[0]


def pole_pair(freq, mag, phase_deg, f_high=2e6, steps=20):
    """A0, GBW and the non-dominant pole that hold gain and phase at f_high.

    The phase beyond the dominant pole's at f_high sets the second pole, and
    GBW is then refitted so that the magnitude there still holds. A record
    with no excess phase gives an infinite second pole.
    """
    a0, gbw, ratio = one_pole(freq, mag, f_high)
    freq = np.asarray(freq, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if phase_deg.shape != freq.shape or not np.all(np.isfinite(phase_deg)):
        raise MeasureError("open-loop phase record holds a bad value")
    phase = math.radians(float(np.interp(math.log(f_high), np.log(freq), phase_deg)))
    if not -math.pi < phase < 0:
        raise MeasureError(f"open-loop phase at {f_high:g} Hz reads {math.degrees(phase):.1f} deg")
    high = float(np.exp(np.interp(math.log(f_high), np.log(freq), np.log(np.asarray(mag, dtype=float)))))
    second = math.inf
    for _ in range(steps):
        excess = -phase - math.atan(f_high * a0 / gbw)
        second = f_high / math.tan(excess) if excess > 1e-6 else math.inf
        corrected = high * math.hypot(1.0, f_high / second)
        if a0 <= 1.01 * corrected:
            raise MeasureError(f"open-loop gain {a0:g} falls no lower at {f_high:g} Hz")
        gbw = a0 * f_high / math.sqrt((a0 / corrected) ** 2 - 1)
    return a0, gbw, second, ratio


def loop_factor(beta, a0, gbw, freq):
    """|beta + 1 / A(j freq)| of the one-pole op-amp."""
    pole = gbw / a0
    return abs(beta + complex(1.0, freq / pole) / a0)


def slope(levels, products):
    """Least-squares slope of log products against log levels (dB per dB)."""
    levels = np.asarray(levels, dtype=float)
    products = np.asarray(products, dtype=float)
    if levels.size < 3 or levels.shape != products.shape:
        raise MeasureError("a slope needs at least three levels")
    if np.any(levels <= 0) or np.any(products <= 0) or not np.all(np.isfinite(products)):
        raise MeasureError("a level or product is not positive")
    if np.unique(levels).size != levels.size:
        raise MeasureError("the levels must differ")
    return float(np.polyfit(np.log(levels), np.log(products), 1)[0])


def third_order(levels, thirds, beta, a0, gbw, f_tone, tolerance=SLOPE_TOLERANCE):
    """b3 (1/V^2) of the op-amp from output amplitudes and third harmonics.

    The third harmonic must follow the cube of the level within tolerance,
    or the coefficient would depend on the levels chosen.
    """
    measured = slope(levels, thirds)
    if abs(measured - 3) > tolerance:
        raise MeasureError(f"third harmonic rises {measured:.3f} dB per dB, outside 3 +- {tolerance:g}")
    factor = loop_factor(beta, a0, gbw, 3 * f_tone)
    levels = np.asarray(levels, dtype=float)
    estimates = 4 * np.asarray(thirds, dtype=float) * factor / levels ** 3
    return float(np.exp(np.mean(np.log(estimates)))), measured


def harmonics(t, v, f_tone, periods, orders=5):
    """Fundamental and third-harmonic amplitudes over the last whole periods.

    The samples of the window are fitted by least squares with a mean and the
    first orders harmonics, on the simulator's own time points, so that no
    interpolation error enters the small third harmonic.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 4 * orders + 2:
        raise MeasureError("tone record is too short or its columns differ")
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("tone record holds a bad value")
    start = t[-1] - periods / f_tone
    if start < t[0]:
        raise MeasureError(f"tone record is shorter than {periods} periods")
    window = t >= start - 1e-15
    phase = 2 * np.pi * f_tone * (t[window] - start)
    columns = [np.ones_like(phase)]
    for order in range(1, orders + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    weights = np.gradient(t[window])
    scale = np.sqrt(weights)
    fit = np.linalg.lstsq(basis * scale[:, None], v[window] * scale, rcond=None)[0]
    return float(np.hypot(fit[1], fit[2])), float(np.hypot(fit[5], fit[6]))


# ---------------------------------------------------------------- agreement
def mag_error(freq, db_a, freq_b, db_b, f_low, f_high):
    """Largest |db_a - db_b| over f_low to f_high on the first record's points.

    The second record is interpolated in log frequency, and both must cover
    the band.
    """
    freq = np.asarray(freq, dtype=float)
    freq_b = np.asarray(freq_b, dtype=float)
    db_a = np.asarray(db_a, dtype=float)
    db_b = np.asarray(db_b, dtype=float)
    for f, db in ((freq, db_a), (freq_b, db_b)):
        if f.shape != db.shape or f.size < 2:
            raise MeasureError("a response needs matching frequency and gain columns")
        if not np.all(np.isfinite(db)) or np.any(np.diff(f) <= 0):
            raise MeasureError("a response holds a bad value")
        if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
            raise MeasureError(f"a response covers {f[0]:g} to {f[-1]:g} Hz, not {f_low:g} to {f_high:g}")
    band = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise MeasureError("fewer than two points in the band")
    other = np.interp(np.log(freq[band]), np.log(freq_b), db_b)
    return float(np.max(np.abs(db_a[band] - other)))
