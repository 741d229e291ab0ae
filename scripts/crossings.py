# ----------------------------------------------------------------------------
# crossings.py : block testbenches at the crossed corners
# ----------------------------------------------------------------------------
"""Run each block's shortest testbench at the crossed corners and write a table.

The corners cross what the sign-off corners keep together: slow transistors
cold at low supply, fast transistors hot at low supply, and the passives'
spread against the transistors' at typical temperature and supply.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import kit  # noqa: E402
from sunlath import measure  # noqa: E402

# name, MOS, rppd and cap_cmim corner, temperature (C), supply (V)
CROSSINGS = [
    ("ss_cold_low", "ss", "wcs", "wcs", -40, 1.08),
    ("ff_hot_low", "ff", "bcs", "bcs", 125, 1.08),
    ("ff_passives_high", "ff", "wcs", "wcs", 27, 1.2),
    ("ss_passives_low", "ss", "bcs", "bcs", 27, 1.2),
]

# block, testbench, and the figures it must print with their bounds; a bound
# given as a string is a fraction of the supply
BENCHES = [
    ("bias", "bias_dc", {"vcm_v": (0.53, 0.67), "ib_err_pct": (None, 10.0), "idd_pd_ua": (None, 4.0)}),
    ("capbank", "capbank_ac", {"c_code16_pf": (None, None), "tau_max_ns": (None, None)}),
    ("tapsel", "tapsel_dc", {"r_path_kohm": (None, None)}),
    ("opamp", "opamp_ol", {"a0_db": (60.0, None), "pm_deg": (45.0, None), "outcm_mv": (550.0, 650.0),
                           "idd_pd_ua": (None, 1.0)}),
    ("sequencer", "sequencer_pd", {"idd_pd_ua": (None, 4.0), "en_v": (None, "0.1"), "wide_v": ("0.9", None),
                                   "gclk_v": (None, "0.1")}),
]

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def run(bench, crossing, folder):
    """Run one deck at one crossing; returns (figures, problems)."""
    name, mos, res, cap, temp, vdd = crossing
    with open(os.path.join(ROOT, "benches", "blocks", f"{bench}.sp")) as handle:
        text = handle.read()
    try:
        text = kit.at_corner(text, mos, res, cap, temp, vdd, os.path.join(ROOT, "build"))
    except kit.CornerError as error:
        return {}, [f"deck not set: {error}"]

    try:
        env = kit.run_folder(folder)
    except OSError as error:
        return {}, [f"can't copy {error.filename}: {error.strerror}"]
    deck = os.path.join(folder, f"{bench}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{bench}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        lines = handle.readlines()

    problems = [f"ngspice exited with {result.returncode}"] if result.returncode else []
    problems += [f"log line {number}: {line.strip()}" for number, line in measure.ngspice_errors(lines)]
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                problems.append(f"figure {match.group(1)} is not a number: {match.group(2)}")
    return figures, problems


def judge(figures, bounds, vdd):
    """Problems of the figures against their bounds."""
    problems = []
    for figure, (low, high) in bounds.items():
        if figure not in figures:
            problems.append(f"no {figure}")
            continue
        low = vdd * float(low) if isinstance(low, str) else low
        high = vdd * float(high) if isinstance(high, str) else high
        for value in figures[figure]:
            if (low is not None and value < low) or (high is not None and value > high):
                problems.append(f"{figure} = {value:.4g} outside {low} to {high}")
                break
    return problems


# ---------------------------------------------------------------- table
def table(results, command):
    lines = [
        ".. " + "-" * 75,
        ".. crossings.rst : block testbenches at the crossed corners, generated",
        ".. " + "-" * 75,
        "",
        "=========================",
        "Block testbench crossings",
        "=========================",
        "",
        f"Written by scripts/crossings.py, run as ``{command}``; do not edit by hand.",
        "Each block's shortest testbench ran once at each crossing below. A block",
        "works when its deck ends without an ngspice error line and every figure",
        "listed lies within its bound (a dash is no bound, and a figure with no",
        "bound must still be printed).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - MOS, rppd, cap_cmim",
        "     - Temperature, supply",
    ]
    for name, mos, res, cap, temp, vdd in CROSSINGS:
        lines += [f"   * - {name}", f"     - {mos}, {res}, {cap}", f"     - {temp} C, {vdd} V"]
    lines += ["", "The bounds of each testbench's figures are these.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Testbench", "     - Bounds"]

    def bound(value):
        return "-" if value is None else (f"{value} of supply" if isinstance(value, str) else f"{value:g}")

    for _, bench, bounds in BENCHES:
        text = ", ".join(f"{name} {bound(low)} to {bound(high)}" for name, (low, high) in bounds.items())
        lines += [f"   * - {bench}", f"     - {text}"]
    lines += ["", "The results follow, one row a testbench and crossing.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Block", "     - Testbench", "     - Crossing", "     - Result", "     - Figures"]
    for (block, bench, crossing), (figures, problems) in results.items():
        shown = ", ".join(f"{name} {values[0]:.4g}" for name, values in figures.items()
                          if name in dict(BENCHES_BY_NAME[bench]))
        verdict = "works" if not problems else "fails: " + "; ".join(problems)
        lines += [f"   * - {block}", f"     - {bench}", f"     - {crossing}", f"     - {verdict}",
                  f"     - {shown or 'none'}"]
    return "\n".join(lines) + "\n"


BENCHES_BY_NAME = {bench: bounds for _, bench, bounds in BENCHES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossings.rst"))
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs side by side")
    args = parser.parse_args(argv)

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for block, bench, _ in BENCHES:
            for crossing in CROSSINGS:
                folder = os.path.join(args.run_dir, crossing[0], bench)
                jobs[(block, bench, crossing[0])] = (pool.submit(run, bench, crossing, folder), crossing[5])
    results = {}
    failed = 0
    for (block, bench, name), (future, vdd) in jobs.items():
        figures, problems = future.result()
        problems += judge(figures, BENCHES_BY_NAME[bench], vdd) if not problems else []
        results[(block, bench, name)] = (figures, problems)
        failed += bool(problems)
        print(f"{block:10} {bench:14} {name:18} {'works' if not problems else 'fails: ' + '; '.join(problems)}")

    with open(args.out, "w") as handle:
        handle.write(table(results, "make crossings"))
    print(f"wrote {args.out}; {failed} of {len(results)} runs fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
