# ----------------------------------------------------------------------------
# curves.py : datasheet curves read from testbench output
# ----------------------------------------------------------------------------
import re
import subprocess

import numpy as np

from sunlath import measure
from sunlath.measure import MeasureError

G1_CODES = 8
G2_CODES = 11
GAIN_LINE = re.compile(r"^gain:\s+g1\s+(\S+)\s+g2\s+(\S+)\s+gain\s+(\S+)\s*$")

RESPONSE_COLUMNS = ["frequency", "gain_db"]
NOISE_COLUMNS = ["frequency", "inoise_spectrum"]
WAKEUP_COLUMNS = ["time", "vout_d", "vout_cm", "servo_wide"]


# ---------------------------------------------------------------- gain codes
def _code(text, count, line_number, path):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: code {text!r} is not a number") from None
    if value != int(value) or not 0 <= value < count:
        raise MeasureError(f"{path}:{line_number}: code {text} is outside 0 to {count - 1}")
    return int(value)


def read_gain_codes(path):
    """Gain in dB of every code pair from the "gain:" lines of gain.sp's log.

    Returns an array indexed [g1, g2]. Each of the 88 pairs must be printed
    exactly once with a finite gain, or MeasureError is raised.
    """
    gains = np.full((G1_CODES, G2_CODES), np.nan)
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None

    for number, line in enumerate(lines, start=1):
        if not line.startswith("gain:"):
            continue
        match = GAIN_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed gain line {line.strip()!r}")
        g1 = _code(match.group(1), G1_CODES, number, path)
        g2 = _code(match.group(2), G2_CODES, number, path)
        try:
            gain = float(match.group(3))
        except ValueError:
            raise MeasureError(f"{path}:{number}: gain {match.group(3)!r} is not a number") from None
        if not np.isfinite(gain):
            raise MeasureError(f"{path}:{number}: gain is not finite")
        if not np.isnan(gains[g1, g2]):
            raise MeasureError(f"{path}:{number}: g1 {g1} g2 {g2} printed twice")
        gains[g1, g2] = gain

    missing = int(np.isnan(gains).sum())
    if missing:
        raise MeasureError(f"{path}: {missing} of {G1_CODES * G2_CODES} code pairs have no gain line")
    return gains


def nominal_gain(g1, g2):
    return 12 + 2 * (g1 + g2)


# ---------------------------------------------------------------- wrdata files
def read_response(path):
    """Frequency (Hz) and gain (dB) of a response file of response.sp."""
    data = measure.read_wrdata(path, RESPONSE_COLUMNS)
    return data["frequency"], data["gain_db"]


def read_noise_density(path):
    """Frequency (Hz) and input noise density (V/rtHz) of noise.sp's spectrum."""
    data = measure.read_wrdata(path, NOISE_COLUMNS)
    if np.any(data["inoise_spectrum"] <= 0):
        raise MeasureError(f"{path}: a noise density is not positive")
    return data["frequency"], data["inoise_spectrum"]


def read_wakeup_wave(path):
    """Columns of wakeup.sp's waveform: time, vout_d, vout_cm, servo_wide."""
    data = measure.read_wrdata(path, WAKEUP_COLUMNS)
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time does not rise at every row")
    return {name: data[name] for name in WAKEUP_COLUMNS}


# ---------------------------------------------------------------- thinning
def resample(columns, step):
    """Every column of a transient record interpolated onto a uniform grid of step seconds."""
    time = columns["time"]
    if step <= 0 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("a record to resample needs rising time and a positive step")
    grid = np.arange(time[0], time[-1] + step / 2, step)
    grid[-1] = min(grid[-1], time[-1])
    return {name: (grid if name == "time" else np.interp(grid, time, values))
            for name, values in columns.items()}


def thin_wakeup_wave(path, step=20e-9):
    """Rewrite wakeup.sp's waveform in place on a grid of step seconds."""
    columns = resample(read_wakeup_wave(path), step)
    rows = np.column_stack([columns[name] for name in WAKEUP_COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>14s}" for name in WAKEUP_COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:14.7e}" for value in row) + "\n")
    return len(rows)


# ---------------------------------------------------------------- revision
def commit(root):
    """Short hash of HEAD in root, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        clean = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=root).returncode == 0
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git gave no commit: {error}") from None
    return head if clean else f"{head} with local changes"
