# ----------------------------------------------------------------------------
# flow.py : sequencer through the kit's stock OpenROAD flow
# ----------------------------------------------------------------------------
"""Place and route the sequencer with ORFS, then time it at slow and fast.

The flow works in the run folder signoff gives. NUM_CORES comes from the
environment, or from nproc.
"""

import os
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import logic, ngspice  # noqa: E402
from sunlath.measure import MeasureError  # noqa: E402

PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def run_logged(command, log_path, env):
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        with open(log_path) as log:
            tail = log.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise MeasureError(f"{' '.join(command[:2])} exited {status}, see {log_path}")


def bench(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MeasureError("FLOW_HOME names no OpenROAD-flow-scripts folder")
    work_home = os.path.join(folder, "orfs")
    results = os.path.join(work_home, "results", PLATFORM, "sequencer", "base")
    logs = os.path.join(work_home, "logs", PLATFORM, "sequencer", "base")
    library = os.path.join(flow_home, "platforms", PLATFORM, "lib")

    # the final report's image step starts Qt, which wants a private runtime folder
    runtime = os.path.join(folder, "runtime")
    os.makedirs(runtime, mode=0o700, exist_ok=True)

    env = dict(os.environ,
               SUNLATH_ROOT=ROOT,
               XDG_RUNTIME_DIR=runtime,
               NUM_CORES=os.environ.get("NUM_CORES") or str(os.cpu_count() or 1),
               FLOW_RESULTS=results,
               FLOW_SLOW_LIB=os.path.join(library, LIBRARIES["slow"]),
               FLOW_FAST_LIB=os.path.join(library, LIBRARIES["fast"]))

    # place and route
    run_logged(["make", "-C", flow_home,
                f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
                f"WORK_HOME={work_home}", "finish"],
               os.path.join(folder, "flow.log"), env)

    # routing
    violations = logic.route_violations(os.path.join(logs, "5_2_route.json"))
    print(f"route_violations = {violations}")

    # timing with derate
    timing_log = os.path.join(folder, "timing.log")
    run_logged(["openroad", "-exit", "-no_init", "-no_splash", os.path.join(ROOT, "flow", "timing.tcl")],
               timing_log, env)
    with open(timing_log) as handle:
        lines = handle.readlines()
    setup, hold = logic.worst_slacks(lines, CORNERS, source=timing_log)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    sys.exit(ngspice.bench_main("flow.py", bench))
