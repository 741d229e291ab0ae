# ----------------------------------------------------------------------------
# test_ngspice.py : known-answer tests of the benches' deck handling
# ----------------------------------------------------------------------------
# first_op_good.txt holds lines of `print all` after the gain bench's first
# operating point at tt, node voltages and device-internal vectors.
import os
import subprocess
import sys

import pytest

from sunlath import ngspice
from sunlath.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")

DECK = """* bench
vdd vdd 0 1.2
.option klu
.control
optran 1 1 1 100n 10u 10u
.endc
.control
let vsup = @vdd[dc]
alter vdd dc = 1.1
ac lin 1 100k 100k
echo "gain_db = 1"
.endc
.end
"""


# ---------------------------------------------------------------- circuit
def test_circuit_keeps_setup_and_drops_analyses():
    circuit = ngspice.circuit_of(DECK)
    assert "optran 1 1 1 100n 10u 10u" in circuit
    assert ".option klu" in circuit
    assert "ac lin" not in circuit
    assert "alter vdd" not in circuit
    assert ".end" not in circuit.split()


def test_circuit_needs_closed_control():
    with pytest.raises(MeasureError):
        ngspice.circuit_of(DECK.replace(".endc\n.end", ".end"))


def test_analysis_names_are_whole_words():
    deck = "* bench\n.control\noption reltol=1e-4\nopen_door = 1\n.endc\n"
    assert "option reltol" in ngspice.circuit_of(deck)


# ---------------------------------------------------------------- seeds
def test_node_values_skip_internal_vectors():
    values = ngspice.node_values(os.path.join(CASES, "first_op_good.txt"))
    assert len(values) == 8
    assert values["xdut.xlpf1.ap"] == "5.996648e-01"
    assert values["sub!"] == "0.000000e+00"
    assert not any("#" in node for node in values)


def test_nodesets_format():
    text = ngspice.nodesets({"outp": "5.764852e-01", "xdut.xservo.op": "5.757091e-01"})
    assert text.splitlines() == [".nodeset v(outp)=5.764852e-01", ".nodeset v(xdut.xservo.op)=5.757091e-01"]


@pytest.mark.parametrize("case", ["first_op_garbled.txt", "first_op_nan.txt", "no_such_file.txt"])
def test_node_values_refuse_bad_records(case):
    with pytest.raises(MeasureError):
        ngspice.node_values(os.path.join(CASES, case))


def test_node_values_refuse_empty_record(tmp_path):
    path = tmp_path / "first_op.txt"
    path.write_text("vdd#branch = -1.0e-03\n")
    with pytest.raises(MeasureError):
        ngspice.node_values(str(path))


BANKS = """* two banks, one inside a stage and one whose bot is a port of the stage
.subckt capbank top bot t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss
r1 top bot 1k
.ends capbank
.subckt stage inp out
+ t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss w=1u
XC1_0 out inp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2_0 out
+ mid t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
.ends stage
xdut a b t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 stage w=2u
"""


def test_bank_plates_follow_ports_to_the_top():
    plates = ngspice.bank_plates(BANKS, CASES)
    assert len(plates) == 10
    assert plates["xdut.xc1_0.plate0"] == "a"
    assert plates["xdut.xc1_0.plate4"] == "a"
    assert plates["xdut.xc2_0.plate2"] == "xdut.mid"


def test_bank_plates_refuse_wrong_node_count():
    with pytest.raises(MeasureError):
        ngspice.bank_plates(BANKS.replace("vdd 0 stage", "stage"), CASES)


def test_bank_plates_follow_includes(tmp_path):
    (tmp_path / "stage.spice").write_text(BANKS.split("xdut ")[0])
    plates = ngspice.bank_plates(".include stage.spice\nxdut " + BANKS.split("xdut ")[1], str(tmp_path))
    assert plates["xdut.xc2_0.plate2"] == "xdut.mid"
    with pytest.raises(MeasureError):
        ngspice.bank_plates(".include missing.spice\n" + BANKS, str(tmp_path))


def test_driven_plates_take_the_driven_level():
    values = {"a": "6.0e-01", "xdut.mid": "5.9e-01", "xdut.xc1_0.plate1": "1.08e+00",
              "xdut.xc2_0.plate1": "1.07e+00", "vdd": "1.2e+00", "tb0": "1.2e+00"}
    seeds = ngspice.driven_plates(values, BANKS, CASES)
    assert seeds["xdut.xc1_0.plate1"] == "6.0e-01"
    assert seeds["xdut.xc2_0.plate1"] == "5.9e-01"
    assert seeds["vdd"] == "1.2e+00" and seeds["tb0"] == "1.2e+00"
    del values["xdut.mid"]
    with pytest.raises(MeasureError):
        ngspice.driven_plates(values, BANKS, CASES)


# ---------------------------------------------------------------- logs
def test_fallbacks_count_lines_shared_with_model_warnings():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "OSDI(debug) n.xdut.xpga2Note: Starting dynamic gmin stepping\n")
    assert ngspice.fallbacks(log) == 2
    assert ngspice.fallbacks("Doing analysis at TEMP = 27\n") == 0


def test_figures_refuse_unparsed_value():
    assert ngspice.figures("gain_db = 1.5\nnote: x\n") == [("gain_db", "1.5")]
    with pytest.raises(MeasureError):
        ngspice.figures("gain_db = 1.5dB\n")


ECHO_DECK = """* two fallbacks, as ngspice notes them
r1 a 0 1k
v1 a 0 1
.control
op
echo "Note: Starting dynamic gmin stepping"
echo "Note: Starting dynamic gmin stepping"
echo "level = 1"
.endc
.end
"""


def test_run_gives_up_after_fallbacks(tmp_path):
    assert ngspice.run(str(tmp_path), "echo", ECHO_DECK, give_up=2) is None
    log = ngspice.run(str(tmp_path), "echo", ECHO_DECK, give_up=3)
    assert ngspice.figures(log) == [("level", "1")]
    assert ngspice.fallbacks(log) == 2


def test_run_counts_only_the_search(tmp_path):
    deck = ECHO_DECK.replace('op\n', 'op\necho "tune_code = 3"\n')
    log = ngspice.run(str(tmp_path), "echo", deck, give_up=1)
    assert log is not None
    assert ngspice.fallbacks(log) == 2


def test_run_refuses_error_lines(tmp_path):
    with pytest.raises(MeasureError):
        ngspice.run(str(tmp_path), "bad", ECHO_DECK.replace('echo "level = 1"', "alter r9 resistance = 2k"))


# ---------------------------------------------------------------- cpu records
def bench_times(tmp_path, records):
    for (bench, run), text in records.items():
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "cpu_seconds.txt").write_text(text)
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path)],
                          capture_output=True, text=True)


def test_bench_times_sums_runs(tmp_path):
    done = bench_times(tmp_path, {("gain", "tt"): "cpu_seconds 120.0\n", ("gain", "ss_cold"): "cpu_seconds 60.0\n"})
    assert done.returncode == 0
    assert "gain                    3.0" in done.stdout


@pytest.mark.parametrize("text", [None, "cpu_seconds twelve\n", "12.0\n"])
def test_bench_times_fails_without_record(tmp_path, text):
    assert bench_times(tmp_path, {("gain", "tt"): "cpu_seconds 1.0\n", ("noise", "tt"): text}).returncode == 1


def test_bench_times_fails_over_budget(tmp_path):
    done = bench_times(tmp_path, {("wakeup", "tt"): "cpu_seconds 12001.0\n"})
    assert done.returncode == 1
    assert "over the budget of 200" in done.stderr
    assert bench_times(tmp_path / "within", {("wakeup", "tt"): "cpu_seconds 12000.0\n"}).returncode == 0
