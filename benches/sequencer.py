# ----------------------------------------------------------------------------
# sequencer.py : sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Run both testbenches on the RTL and on the synthesised gate netlist.

failures and unknown_outputs are the sums over both; the gate netlist is the
one that the chain's testbenches simulate.
"""

import os
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import logic, ngspice  # noqa: E402
from sunlath.measure import MeasureError  # noqa: E402

CELL_VERILOG = "libs.ref/sg13g2_stdcell/verilog"

DESIGNS = {
    "rtl":   "rtl/sequencer.sv",
    "gates": "build/sequencer_gates.v",
}
CELLS = "build/sequencer_cells.v"

MODEL_COUNTS = ("full_counts", "cut_counts", "stopped_edges", "short_pd_pulses",
                "short_releases", "checks", "failures")
RESET_COUNTS = ("start_unknown", "reset_checks", "unknown_outputs")
RESET_STARTS = {
    "unknown_clock": [],
    "running_clock": ["+clock_first"],
    "floating_pd":   ["+clock_first", "+pd_float"],
}


def source(path):
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise MeasureError(f"{full} is missing, run make sequencer cosim")
    return full


def run_logged(command, log_path):
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp")).returncode
    with open(log_path) as log:
        lines = log.readlines()
    if status != 0:
        raise MeasureError(f"{command[0]} exited {status}, see {log_path}")
    return lines


def compile_bench(folder, top, design):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    udp = os.path.join(kit, os.environ.get("PDK", "ihp-sg13g2"), CELL_VERILOG, "sg13g2_udp.v")
    if not os.path.isfile(udp):
        raise MeasureError(f"{udp} is missing")
    program = os.path.join(folder, f"{top}_{design}.vvp")
    log_path = os.path.join(folder, f"{top}_{design}.compile.log")
    lines = run_logged(["iverilog", "-g2012", "-s", top, "-o", program,
                        source(f"benches/{top}.sv"), source(DESIGNS[design]), source(CELLS),
                        "-l", udp], log_path)
    faults = logic.icarus_faults(lines)
    if faults:
        number, line = faults[0]
        raise MeasureError(f"{log_path}:{number}: {line}")
    return program


def simulate(folder, program, name, counts, plusargs=()):
    log_path = os.path.join(folder, f"{name}.log")
    lines = run_logged(["vvp", "-n", program, *plusargs], log_path)
    return logic.read_counts(lines, counts, source=log_path)


def bench(folder):
    failures = 0
    unknown = 0
    for design in DESIGNS:
        # reference model
        program = compile_bench(folder, "sequencer_tb", design)
        counts = simulate(folder, program, f"sequencer_tb_{design}", MODEL_COUNTS)
        if counts["checks"] == 0:
            raise MeasureError(f"sequencer_tb on the {design} made no check")
        for name in MODEL_COUNTS:
            print(f"{design}_{name} = {counts[name]}")
        failures += counts["failures"]

        # reset from unknown state
        program = compile_bench(folder, "sequencer_reset_tb", design)
        for start, plusargs in RESET_STARTS.items():
            counts = simulate(folder, program, f"sequencer_reset_tb_{design}_{start}", RESET_COUNTS, plusargs)
            if counts["start_unknown"] != 1 or counts["reset_checks"] == 0:
                raise MeasureError(f"the reset test on the {design} ({start}) did not start unknown or made no check")
            print(f"{design}_{start}_unknown_outputs = {counts['unknown_outputs']}")
            unknown += counts["unknown_outputs"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    sys.exit(ngspice.bench_main("sequencer.py", bench))
