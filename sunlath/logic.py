# ----------------------------------------------------------------------------
# logic.py : readers of the sequencer's Icarus and OpenROAD logs
# ----------------------------------------------------------------------------
"""Counts from the sequencer's testbenches and figures from its flow."""

import json
import math
import re

from sunlath.measure import MeasureError

COUNT = re.compile(r"^([a-z_]+) = (\S+)\s*$")
SLACK = re.compile(r"^(setup|hold)_slack_ns (\S+) = (\S+)\s*$")

# OpenSTA reports an unconstrained design's slack as about 1e30
SLACK_LIMIT_NS = 1e6

# iverilog and vvp print these on a fault and may still exit 0
ICARUS_MARKS = ("error", "warning", "vvp:", "fatal", "sorry:")

# Icarus drops the kit cell models' ifnone paths with this note. Their delays
# are zero, as every delay of those models is, so the note is let through.
ICARUS_KNOWN = ("sorry: ifnone with an edge-sensitive path is not supported.",)


# ---------------------------------------------------------------- icarus
def icarus_faults(lines):
    """Lines of an iverilog or vvp log that report a fault, numbered from 1."""
    found = []
    for number, line in enumerate(lines, start=1):
        text = line.strip().lower()
        if any(text.endswith(known) for known in ICARUS_KNOWN):
            continue
        if any(mark in text for mark in ICARUS_MARKS):
            found.append((number, line.rstrip()))
    return found


def read_counts(lines, names, source="log"):
    """The counts named, each printed exactly once as 'name = N' with N a whole number of 0 or more.

    Any fault line in the log, a name missing or printed twice, or a value that
    is not a whole number raises MeasureError.
    """
    faults = icarus_faults(lines)
    if faults:
        number, line = faults[0]
        raise MeasureError(f"{source}:{number}: {line}")
    counts = {}
    for line in lines:
        match = COUNT.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in counts:
            raise MeasureError(f"{source}: {name} is printed twice")
        if not text.isdigit():
            raise MeasureError(f"{source}: {name} = {text} is not a count")
        counts[name] = int(text)
    missing = [name for name in names if name not in counts]
    if missing:
        raise MeasureError(f"{source}: no line for {', '.join(missing)}")
    return counts


# ---------------------------------------------------------------- flow
def worst_slacks(lines, corners, source="log"):
    """Worst setup and hold slack in ns over the corners, from 'setup_slack_ns CORNER = X' lines.

    Every corner needs exactly one line of each kind with a finite slack.
    """
    slacks = {}
    for line in lines:
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, corner, text = match.groups()
        if corner not in corners:
            raise MeasureError(f"{source}: {kind} slack of unknown corner {corner}")
        if (kind, corner) in slacks:
            raise MeasureError(f"{source}: {kind} slack of {corner} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{source}: {kind} slack of {corner} = {text} is not a number") from None
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise MeasureError(f"{source}: {kind} slack of {corner} = {text}, no path is timed")
        slacks[(kind, corner)] = value
    missing = [f"{kind} at {corner}" for kind in ("setup", "hold") for corner in corners
               if (kind, corner) not in slacks]
    if missing:
        raise MeasureError(f"{source}: no slack for {', '.join(missing)}")
    setup = min(slacks[("setup", corner)] for corner in corners)
    hold = min(slacks[("hold", corner)] for corner in corners)
    return setup, hold


def route_violations(path, key="detailedroute__route__drc_errors"):
    """Violations left by detailed routing, from the route step's metrics file."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{path}: {key} = {value!r} is not a count")
    return value
