# ----------------------------------------------------------------------------
# test_logic.py : readers of the sequencer's Icarus and flow logs
# ----------------------------------------------------------------------------
import os

import pytest

from sunlath import logic
from sunlath.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
NAMES = ("full_counts", "cut_counts", "checks", "failures")
CORNERS = ("slow", "fast")


def lines(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


# ---------------------------------------------------------------- icarus counts
def test_counts_known():
    counts = logic.read_counts(lines("sequencer_tb_good.txt"), NAMES)
    assert counts == {"full_counts": 24, "cut_counts": 77, "checks": 10115, "failures": 2}


def test_counts_ifnone_note_let_through():
    counts = logic.read_counts(lines("sequencer_tb_ifnone.txt"), NAMES)
    assert counts["failures"] == 2


def test_counts_other_sorry_fails():
    text = ["x.v:3: sorry: constant selects in always_* processes are not supported.\n",
            *lines("sequencer_tb_good.txt")]
    with pytest.raises(MeasureError):
        logic.read_counts(text, NAMES)


@pytest.mark.parametrize("case", [
    "sequencer_tb_missing.txt",
    "sequencer_tb_garbled.txt",
    "sequencer_tb_twice.txt",
    "sequencer_tb_negative.txt",
    "sequencer_tb_error.txt",
])
def test_counts_bad_log_fails(case):
    with pytest.raises(MeasureError):
        logic.read_counts(lines(case), NAMES)


def test_counts_empty_log_fails():
    with pytest.raises(MeasureError):
        logic.read_counts([], NAMES)


# ---------------------------------------------------------------- slack
def test_slack_known():
    setup, hold = logic.worst_slacks(lines("flow_timing_good.txt"), CORNERS)
    assert setup == pytest.approx(48.6697, abs=1e-4)
    assert hold == pytest.approx(0.1015, abs=1e-4)


def test_slack_worst_in_either_corner():
    setup, hold = logic.worst_slacks(lines("flow_timing_fast_worse.txt"), CORNERS)
    assert setup == pytest.approx(-1.75, abs=1e-4)
    assert hold == pytest.approx(-0.042, abs=1e-4)


def test_slack_order_of_lines_does_not_matter():
    text = lines("flow_timing_fast_worse.txt")
    assert logic.worst_slacks(text[::-1], CORNERS) == logic.worst_slacks(text, CORNERS)


@pytest.mark.parametrize("case", [
    "flow_timing_missing.txt",
    "flow_timing_unconstrained.txt",
    "flow_timing_garbled.txt",
])
def test_slack_bad_log_fails(case):
    with pytest.raises(MeasureError):
        logic.worst_slacks(lines(case), CORNERS)


def test_slack_unknown_corner_fails():
    text = lines("flow_timing_good.txt") + ["setup_slack_ns typical = 50.0\n"]
    with pytest.raises(MeasureError):
        logic.worst_slacks(text, CORNERS)


def test_slack_printed_twice_fails():
    text = lines("flow_timing_good.txt") + ["hold_slack_ns fast = 0.2000\n"]
    with pytest.raises(MeasureError):
        logic.worst_slacks(text, CORNERS)


# ---------------------------------------------------------------- routing
def test_route_violations_known():
    assert logic.route_violations(os.path.join(CASES, "route_metrics_good.json")) == 3


@pytest.mark.parametrize("case", [
    "route_metrics_missing.json",
    "route_metrics_truncated.json",
    "route_metrics_garbled.json",
    "route_metrics_absent.json",
])
def test_route_violations_bad_file_fails(case):
    with pytest.raises(MeasureError):
        logic.route_violations(os.path.join(CASES, case))
