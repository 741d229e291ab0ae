# ----------------------------------------------------------------------------
# results.py : datasheet results table from a signoff run
# ----------------------------------------------------------------------------
import csv
import json
import math
import os
import tomllib

from sunlath.measure import MeasureError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"model": "model against the chain", "sequencer": "RTL and gate netlist",
           "flow": "routed sequencer"}


# ---------------------------------------------------------------- limits
def load_rows(path, root, seen=()):
    """Every [[spec]] row of a configuration and the files it includes, in order.

    An include is named from the project's root, as signoff reads it.
    """
    path = os.path.normpath(path)
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    rows = []
    if "include" in config:
        rows += load_rows(os.path.join(root, config["include"]), root, seen + (path,))
    for entry in config.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise MeasureError(f"{path}: a [[spec]] row has no name or figure")
        rows.append(entry)
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    if row.get("statistic") == "3sigma":
        text += ", mean + 3 sigma"
    return text


def margin(row, value):
    """Distance inside the row's limits; the least is the worst."""
    bounds = [value - row["min"]] if row.get("min") is not None else []
    bounds += [row["max"] - value] if row.get("max") is not None else []
    return min(bounds, default=0.0)


def source(row, netlists):
    bench = row["figure"].partition(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if "schematic" in netlists:
        return "schematic"
    return "schematic, op-amp extracted"


# ---------------------------------------------------------------- run output
def corner_of(where):
    """The corner of a where field: tt, tt sample 3 or tt, 3sigma of 10 samples."""
    corner = where.replace(",", " ").split()[0] if where.strip() else ""
    if corner not in CORNERS:
        raise MeasureError(f"where {where!r} names no corner of {', '.join(CORNERS)}")
    return corner


def read_values(path):
    """Rows of a values.csv as (row, corner, value, unit, netlist); a garbled line raises."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not lines or lines[0] != VALUE_COLUMNS:
        raise MeasureError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value is not finite")
        try:
            corner = corner_of(where)
        except MeasureError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        found.append((name, corner, value, unit, netlist))
    if not found:
        raise MeasureError(f"{path}: no values")
    return found


def read_statuses(path):
    """Row status of signoff's table.md, keyed by the row's about text."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        # an escaped bar belongs to the about text
        cells = [cell.strip().replace("\0", "|")
                 for cell in line.strip().strip("|").replace("\\|", "\0").split("|")]
        if len(cells) != 8:
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, not 8")
        statuses[cells[0]] = cells[7]
    if not statuses:
        raise MeasureError(f"{path}: no rows")
    return statuses


def read_report(path):
    """Status of each spec item of a report.json, with pending rows as open."""
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"can't read the spec items of {path}: {error}") from None
    words = {"pass": "met", "fail": "missed", "error": "error"}
    statuses = {}
    for item in items:
        if item.get("status") not in words or "name" not in item:
            raise MeasureError(f"{path}: a spec item has no name or status")
        statuses[item["name"]] = "open" if "pending" in item else words[item["status"]]
    return statuses


def read_pending(path, config):
    """Rows of a configuration that the pending list holds open."""
    try:
        with open(path) as handle:
            keys = [line.split()[0] for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    prefix = f"{config}:spec:"
    return {key[len(prefix):] for key in keys if key.startswith(prefix)}


# ---------------------------------------------------------------- table
def collect(rows, value_files, report=None, pending=()):
    """One entry per row: worst value at each corner, limit, unit, source and status."""
    values, statuses = [], {}
    for path in value_files:
        values += read_values(path)
        statuses.update(read_statuses(os.path.join(os.path.dirname(path), "table.md")))
    judged = read_report(report) if report else {}

    known = {row["name"] for row in rows}
    strays = sorted({name for name, *_ in values} - known)
    if strays:
        raise MeasureError(f"values of rows that no configuration holds: {', '.join(strays)}")

    table = []
    for row in rows:
        mine = [entry for entry in values if entry[0] == row["name"]]
        worst = {}
        for _, corner, value, _, _ in mine:
            if corner not in worst or margin(row, value) < margin(row, worst[corner]):
                worst[corner] = value
        if row["name"] in judged:
            status = judged[row["name"]]
        elif mine:
            status = statuses.get(row.get("about") or row["name"])
            if status is None:
                raise MeasureError(f"table.md holds no status for row {row['name']}")
        else:
            status = "open" if row["name"] in pending else "not run"
        table.append({"name": row["name"], "worst": worst, "limit": limit_text(row),
                      "unit": row.get("unit", ""), "stretch": row.get("stretch", False),
                      "source": source(row, {entry[4] for entry in mine}), "status": status})
    return table


def figure(value):
    return "" if value is None else f"{value:.4g}"


def render(table, command, commit):
    header = ["Row"] + CORNERS + ["Limit", "Unit", "Source", "Status"]
    lines = [[entry["name"]] + [figure(entry["worst"].get(corner)) for corner in CORNERS]
             + [entry["limit"], entry["unit"] or "-", entry["source"],
                entry["status"] + " (stretch)" * (entry["stretch"] and "stretch" not in entry["status"])]
             for entry in table]
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def join(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([
        ".. Generated by scripts/results_table.py; do not edit.",
        "",
        f"Generated by scripts/results_table.py from ``{command}`` at commit {commit}.",
        "Each corner column holds the worst value at that corner, and a blank cell a corner not run.",
        "",
        rule, join(header), rule, *map(join, lines), rule, ""])
