# ----------------------------------------------------------------------------
# bench_times.py : wall time of each testbench run of a signoff run
# ----------------------------------------------------------------------------
"""Print the time of every run folder under OUT/spec, from its files' times.

A run starts when its deck (run.sp) or command log is written and ends with
the last file it writes, so the figure includes any post-processing.
"""

import os
import sys


def runs(spec):
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            path = os.path.join(folder, run)
            if os.path.isdir(path):
                yield bench, run, path


def elapsed(path):
    times = [os.path.getmtime(os.path.join(path, name)) for name in os.listdir(path)]
    starts = [os.path.getmtime(os.path.join(path, name))
              for name in ("run.sp", "header.spice", "cells.spice") if os.path.exists(os.path.join(path, name))]
    if not times or not starts:
        return None
    return max(times) - min(starts)


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = os.path.join(argv[1], "spec")
    if not os.path.isdir(spec):
        print(f"bench_times: no {spec}; signoff did not run", file=sys.stderr)
        return 1
    total = {}
    print(f"{'bench':<14} {'run':<22} {'seconds':>8}")
    for bench, run, path in runs(spec):
        seconds = elapsed(path)
        if seconds is None:
            print(f"{bench:<14} {run:<22} {'no record':>8}")
            continue
        total[bench] = total.get(bench, 0.0) + seconds
        print(f"{bench:<14} {run:<22} {seconds:8.1f}")
    for bench, seconds in total.items():
        print(f"{bench:<14} {'all runs':<22} {seconds:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
