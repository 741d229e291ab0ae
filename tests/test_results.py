# ----------------------------------------------------------------------------
# test_results.py : datasheet results table
# ----------------------------------------------------------------------------
import os

import pytest

from sunlath import results
from sunlath.measure import MeasureError

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(os.path.dirname(__file__), "cases")
CONFIG = os.path.join(CASES, "results_config.toml")


def rows():
    return results.load_rows(CONFIG, ROOT)


def by_name(table):
    return {entry["name"]: entry for entry in table}


def write_run(folder, lines):
    folder.mkdir(exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    (folder / "table.md").write_text(open(os.path.join(CASES, "results_good", "table.md")).read())
    return str(folder / "values.csv")


# ---------------------------------------------------------------- limits
def test_rows_follow_include():
    assert [row["name"] for row in rows()] == ["step", "power", "checks", "swing"]


def test_limit_text():
    found = {row["name"]: results.limit_text(row) for row in rows()}
    assert found == {"step": "1.5 to 2.5", "power": "at most 4.7", "checks": "at most 0",
                     "swing": "at most 300, mean + 3 sigma"}


def test_missing_config():
    with pytest.raises(MeasureError):
        results.load_rows(os.path.join(CASES, "no_such.toml"), ROOT)


# ---------------------------------------------------------------- worst value
def test_good_run():
    table = by_name(results.collect(rows(), [os.path.join(CASES, "results_good", "values.csv")]))
    assert table["step"]["worst"] == {"tt": 2.4, "ss_hot": 1.9}
    assert table["power"]["worst"] == {"tt": 3.6}
    assert table["swing"]["worst"] == {"tt": 120.0}
    assert table["step"]["source"] == "schematic, op-amp extracted"
    assert table["checks"]["source"] == "RTL and gate netlist"
    assert table["power"]["status"] == "met"
    assert table["checks"]["status"] == "not run"


@pytest.mark.parametrize("order", [("1.6", "2.45"), ("2.45", "1.6")])
def test_worst_of_two_sided_row_both_orders(tmp_path, order):
    path = write_run(tmp_path / "run", [f"step,tt,{value},dB,configured" for value in order])
    assert by_name(results.collect(rows(), [path]))["step"]["worst"]["tt"] == 2.45


@pytest.mark.parametrize("order", [("3.1", "4.2"), ("4.2", "3.1")])
def test_worst_of_upper_limit_both_orders(tmp_path, order):
    path = write_run(tmp_path / "run", [f"power,ff_hot,{value},mW,configured" for value in order])
    assert by_name(results.collect(rows(), [path]))["power"]["worst"] == {"ff_hot": 4.2}


def test_three_sigma_takes_mean_plus(tmp_path):
    lines = ['swing,"ss_cold, 3sigma of 10 samples",-40,mV,configured',
             'swing,"ss_cold, 3sigma of 10 samples",90,mV,configured']
    path = write_run(tmp_path / "run", lines)
    assert by_name(results.collect(rows(), [path]))["swing"]["worst"] == {"ss_cold": 90.0}


def test_schematic_source(tmp_path):
    path = write_run(tmp_path / "run", ["step,tt,2.0,dB,schematic"])
    assert by_name(results.collect(rows(), [path]))["step"]["source"] == "schematic"


# ---------------------------------------------------------------- status
def test_report_status_and_pending():
    table = by_name(results.collect(rows(), [os.path.join(CASES, "results_good", "values.csv")],
                                    os.path.join(CASES, "results_report.json"), pending={"checks"}))
    assert table["step"]["status"] == "met"
    assert table["power"]["status"] == "open"
    assert table["checks"]["status"] == "open"


def test_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("demo:spec:checks   not built\ndemo_note   a note\nother:spec:step   not built\n")
    assert results.read_pending(str(path), "demo") == {"checks"}


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("folder", ["results_garbled", "results_no_table", "results_stray", "results_bad_table",
                                    "no_such_run"])
def test_bad_run(folder):
    with pytest.raises(MeasureError):
        results.collect(rows(), [os.path.join(CASES, folder, "values.csv")])


def test_unknown_corner(tmp_path):
    path = write_run(tmp_path / "run", ["step,typical,2.0,dB,configured"])
    with pytest.raises(MeasureError, match="no corner"):
        results.collect(rows(), [path])


def test_garbled_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"spec": {"status": "open"}}}')
    with pytest.raises(MeasureError):
        results.collect(rows(), [os.path.join(CASES, "results_good", "values.csv")], str(path))


# ---------------------------------------------------------------- text
def test_render_names_command_and_commit():
    table = results.collect(rows(), [os.path.join(CASES, "results_good", "values.csv")])
    text = results.render(table, "signoff sim x", "abc1234")
    assert "``signoff sim x`` at commit abc1234" in text
    assert text.startswith(".. Generated by scripts/results_table.py")
    line = next(line for line in text.splitlines() if line.startswith("step "))
    assert line.split()[1:3] == ["2.4", "1.9"]
