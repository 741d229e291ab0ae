# ----------------------------------------------------------------------------
# sfdr.py : op-amp bias relation and SFDR of the model sweep
# ----------------------------------------------------------------------------
"""Power laws of the op-amp against bias, and the SFDR of one sweep point.

Each op-amp parameter p follows p(I) = p_ref (I / I_ref)^n, fitted by least
squares on log p against log I over the bias points of the block runs.
"""

import math

import numpy as np

from sunlath import measure
from sunlath.measure import MeasureError

I_REF = 10e-6                   # A, the reference bias of the relation
FLOOR_MARGIN_DB = 10.0          # IIP3 of the run with b3 = 0 over the reading
NOISE_BAND = (100e3, 1e6)       # Hz, as noise_post.py integrates


# ---------------------------------------------------------------- relation
def power_law(currents, values, i_ref=I_REF):
    """p_ref, exponent n and rms log residual of p = p_ref (I / i_ref)^n."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.shape != values.shape or currents.ndim != 1 or currents.size < 3:
        raise MeasureError("a power law needs at least three bias points with one value each")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(values))):
        raise MeasureError("a bias point or value is not finite")
    if np.any(currents <= 0) or np.any(values <= 0):
        raise MeasureError("a bias point or value is not positive")
    if np.unique(currents).size != currents.size:
        raise MeasureError("the bias points must differ")
    x = np.log(currents / i_ref)
    y = np.log(values)
    exponent, intercept = np.polyfit(x, y, 1)
    residual = y - (intercept + exponent * x)
    return float(math.exp(intercept)), float(exponent), float(np.sqrt(np.mean(residual ** 2)))


def evaluate(law, current, span, i_ref=I_REF):
    """A fitted law at current, which must lie inside span (the fitted bias range)."""
    low, high = span
    if not low * (1 - 1e-9) <= current <= high * (1 + 1e-9):
        raise MeasureError(f"bias {current * 1e6:g} uA lies outside the fitted "
                           f"{low * 1e6:g} to {high * 1e6:g} uA")
    reference, exponent = law[0], law[1]
    return reference * (current / i_ref) ** exponent


def split(total, shares):
    """Each stage's bias from the total and the stages' shares, which are normalised."""
    if not total > 0:
        raise MeasureError("the total current must be positive")
    if not shares or any(not value > 0 for value in shares.values()):
        raise MeasureError("every stage needs a positive share")
    weight = sum(shares.values())
    return {stage: total * value / weight for stage, value in shares.items()}


# ---------------------------------------------------------------- records
def detrended(t, v, span):
    """The record less its mean over span centred on each point, on the points span/2 inside each end.

    That mean holds nothing of a frequency with whole periods in span, so the
    tones and the product keep their levels while a slow settling is taken
    out. two_tone's own drift removal, run on the result, then leaves only
    the settling's fourth derivative.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 3:
        raise MeasureError("time and value records differ or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("record holds a bad value")
    if not span > 0 or t[-1] - t[0] <= span:
        raise MeasureError(f"record of {t[-1] - t[0]:g} s is not longer than the span of {span:g} s")
    inside = (t >= t[0] + span / 2) & (t <= t[-1] - span / 2)
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    times = t[inside]
    mean = (np.interp(times + span / 2, t, area) - np.interp(times - span / 2, t, area)) / span
    return times, v[inside] - mean


# ---------------------------------------------------------------- SFDR
def noise_dbv(freq, density, band=NOISE_BAND):
    """Integrated input noise over band, in dBV."""
    rms = measure.integrate_noise(freq, density, *band)
    if rms <= 0:
        raise MeasureError("the integrated noise is zero")
    return 20 * math.log10(rms)


def sfdr_db(iip3_dbv, noise_level_dbv):
    """Spurious-free range, 2/3 of IIP3 over the integrated input noise."""
    if not (math.isfinite(iip3_dbv) and math.isfinite(noise_level_dbv)):
        raise MeasureError("IIP3 and noise must be finite")
    return 2 / 3 * (iip3_dbv - noise_level_dbv)


def floor_margin(iip3_dbv, floor_dbv, needed=FLOOR_MARGIN_DB):
    """IIP3 of the b3 = 0 run over the reading; a margin under needed raises.

    A reading closer to its floor than that is the simulator's, not the
    model's, so it is no figure.
    """
    margin = floor_dbv - iip3_dbv
    if not math.isfinite(margin):
        raise MeasureError("the reading or its floor is not finite")
    if margin < needed:
        raise MeasureError(f"IIP3 of {iip3_dbv:.2f} dBV lies {margin:.2f} dB under its floor"
                           f" of {floor_dbv:.2f} dBV, not {needed:g}")
    return margin


def best(grid, figures):
    """Grid value and figure of the largest figure; None marks a point with no figure."""
    points = [(value, figure) for value, figure in zip(grid, figures) if figure is not None]
    if len(grid) != len(figures) or not points:
        raise MeasureError("no sweep point has a figure")
    return max(points, key=lambda point: point[1])
