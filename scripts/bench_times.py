# ----------------------------------------------------------------------------
# bench_times.py : CPU time of every testbench run, and its budget
# ----------------------------------------------------------------------------
"""Print the CPU time of every run folder under OUT/spec, each bench's sum and the total.

Each run's command writes cpu_seconds.txt (sunlath/ngspice.py) with the CPU
time of its own process and every child it waited for. A run without one, or
with one that does not parse, fails the script, and so does a total over the
budget that keeps CI within 120 minutes on two cores.
"""

import os
import re
import sys

BUDGET_MINUTES = 200
RECORD = "cpu_seconds.txt"
LINE = re.compile(r"^cpu_seconds (\d+(?:\.\d*)?)$")


def runs(spec):
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            path = os.path.join(folder, run)
            if os.path.isdir(path):
                yield bench, run, path


def cpu_seconds(path):
    """The run's CPU seconds, or None where its record is missing or garbled."""
    try:
        with open(os.path.join(path, RECORD)) as handle:
            match = LINE.match(handle.read().strip())
    except OSError:
        return None
    return float(match.group(1)) if match else None


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = os.path.join(argv[1], "spec")
    if not os.path.isdir(spec):
        print(f"bench_times: no {spec}; signoff did not run", file=sys.stderr)
        return 1

    status = 0
    total = {}
    print(f"{'bench':<14} {'run':<22} {'CPU s':>8}")
    for bench, run, path in runs(spec):
        seconds = cpu_seconds(path)
        if seconds is None:
            print(f"{bench:<14} {run:<22} {'no record':>8}")
            status = 1
            continue
        total[bench] = total.get(bench, 0.0) + seconds
        print(f"{bench:<14} {run:<22} {seconds:8.1f}")
    if not total:
        print(f"bench_times: no run under {spec} has a CPU record", file=sys.stderr)
        return 1

    print(f"\n{'bench':<14} {'CPU minutes':>12}")
    for bench, seconds in sorted(total.items(), key=lambda item: -item[1]):
        print(f"{bench:<14} {seconds / 60:12.1f}")
    minutes = sum(total.values()) / 60
    print(f"{'sum':<14} {minutes:12.1f}   (budget {BUDGET_MINUTES})")
    if status:
        print("bench_times: a run has no CPU record, so the sum is incomplete", file=sys.stderr)
    if minutes > BUDGET_MINUTES:
        print(f"bench_times: {minutes:.1f} CPU minutes is over the budget of {BUDGET_MINUTES}",
              file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
