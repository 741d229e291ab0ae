# ----------------------------------------------------------------------------
# opamp_startup.py : op-amp start-up at every corner with mismatch
# ----------------------------------------------------------------------------
"""Run benches/blocks/opamp_startup.sp at the five corners with mismatch samples.

Each run takes the kit's mismatch libraries of its corner and the sample number
as its seed, as sign-off does for the wake-up testbench. A case fails when its
output common mode leaves 0.6 V by more than 50 mV anywhere in the last
microsecond, and a whole run fails when ngspice stops or reports an error, or
when its operating point fell back to a transient one.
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
CORNERS = [
    ("tt", "tt", "typ", "typ", 27, 1.2),
    ("ss_cold", "ss", "wcs", "wcs", -40, 1.08),
    ("ss_hot", "ss", "wcs", "wcs", 125, 1.08),
    ("ff_cold", "ff", "bcs", "bcs", -40, 1.32),
    ("ff_hot", "ff", "bcs", "bcs", 125, 1.32),
]

CASES = ["dead", "ramp", "pd"]
STAGES = ["res", "int"]
NODES = ["gatep", "gaten", "vcmfb", "okcm", "lowcm", "tail", "inp"]
CM_BOUND_MV = 50.0

DECK = os.path.join(ROOT, "benches", "blocks", "opamp_startup.sp")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


class DeckError(Exception):
    """A deck that can't be set to a corner."""


# ---------------------------------------------------------------- decks
def at_corner(text, corner, seed, build):
    """The deck text at one corner and mismatch seed; each setting is found exactly once."""
    _, mos, res, cap, temp, vdd = corner
    rules = [
        (r"(cornerMOSlv\.lib\s+)mos_\w+", rf"\g<1>mos_{mos}_mismatch"),
        (r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{res}_mismatch"),
        (r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{cap}_mismatch"),
        (r"(?m)^\.temp\s+\S+", f".temp {temp}"),
        (r"(?m)^(\.param\b.*?\bvdd\s*=\s*)[0-9.]+", rf"\g<1>{vdd}"),
        (r"(?m)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}"),
    ]
    for pattern, replacement in rules:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise DeckError(f"{count} matches of {pattern}")
    return text.replace("../../build/", build + "/")


def run(corner, seed, folder, deck_path=DECK):
    """Run one corner and sample; returns (figures, problems)."""
    with open(deck_path) as handle:
        text = handle.read()
    try:
        text = at_corner(text, corner, seed, os.path.join(ROOT, "build"))
    except DeckError as error:
        return {}, [f"deck not set: {error}"]

    try:
        env = kit.run_folder(folder)
    except OSError as error:
        return {}, [f"can't copy {error.filename}: {error.strerror}"]
    deck = os.path.join(folder, "opamp_startup.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, "opamp_startup.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        lines = handle.readlines()

    problems = [f"ngspice exited with {result.returncode}"] if result.returncode else []
    problems += [f"log line {number}: {line.strip()}" for number, line in measure.ngspice_errors(lines)]

    # a transient operating point ignores .ic, so the dead state was never set
    if any(line.startswith("Note: Transient op started") for line in lines):
        problems.append("the operating point failed and the .ic values were dropped")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                problems.append(f"figure {match.group(1)} is not a number: {match.group(2)}")
    return figures, problems


def verdict(figures, problems, case, stage):
    """Pass or the reason for a fail, for one case and stage of a run."""
    if problems:
        return "fail: run stopped"
    deviation = figures.get(f"{case}_{stage}_cm_dev_mv")
    if deviation is None:
        return "fail: no figure"
    if deviation > CM_BOUND_MV:
        return f"fail: cm {deviation:.0f} mV off"
    return "pass"


# ---------------------------------------------------------------- tables
def number(figures, name, form):
    value = figures.get(name)
    return "-" if value is None else format(value, form)


def run_table(results):
    lines = [f"{'corner':8} {'sample':>6} {'case':5} {'stage':5} {'settle_us':>9} {'cm_mv':>8} "
             f"{'cm_dev_mv':>9} {'dm_mv':>8}  result"]
    for (corner, seed), (figures, problems) in results.items():
        for case in CASES:
            for stage in STAGES:
                key = f"{case}_{stage}"
                lines.append(
                    f"{corner:8} {seed:6d} {case:5} {stage:5} "
                    f"{number(figures, key + '_settle_us', '9.2f')} "
                    f"{number(figures, key + '_cm_mv', '8.1f')} "
                    f"{number(figures, key + '_cm_dev_mv', '9.1f')} "
                    f"{number(figures, key + '_dm_mv', '8.2f')}  "
                    f"{verdict(figures, problems, case, stage)}")
    return lines


def release_table(results, seed):
    lines = [f"{'corner':8} {'sample':>6} {'stage':5} {'idd_peak_ma':>11} {'cm_peak_mv':>10} "
             f"{'settle_us':>9} {'cm_mv':>8}  result"]
    for (corner, sample), (figures, problems) in results.items():
        if sample != seed:
            continue
        for stage in STAGES:
            key = f"pd_{stage}"
            lines.append(
                f"{corner:8} {sample:6d} {stage:5} "
                f"{number(figures, key + '_idd_peak_ma', '11.2f')} "
                f"{number(figures, key + '_cm_peak_mv', '10.0f')} "
                f"{number(figures, key + '_settle_us', '9.2f')} "
                f"{number(figures, key + '_cm_mv', '8.1f')}  "
                f"{verdict(figures, problems, 'pd', stage)}")
    return lines


def failure_notes(results):
    lines = []
    for (corner, seed), (figures, problems) in results.items():
        if problems:
            lines.append(f"{corner} sample {seed}: " + "; ".join(problems[:3]))
            continue
        for case in CASES:
            for stage in STAGES:
                if verdict(figures, problems, case, stage) == "pass":
                    continue
                key = f"{case}_{stage}"
                nodes = ", ".join(f"{node} {number(figures, f'{key}_{node}_v', '.3f')} V" for node in NODES)
                lines.append(f"{corner} sample {seed} {case} {stage}: cm {number(figures, key + '_cm_mv', '.1f')} mV, "
                             f"{nodes} (means over the last microsecond)")
    return lines


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", default=os.path.join(ROOT, "build", "opamp_startup"))
    parser.add_argument("--samples", type=int, default=10, help="mismatch samples a corner, seeds 1 to N")
    parser.add_argument("--corners", nargs="+", default=[corner[0] for corner in CORNERS])
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs side by side")
    args = parser.parse_args(argv)

    chosen = [corner for corner in CORNERS if corner[0] in args.corners]
    unknown = set(args.corners) - {corner[0] for corner in chosen}
    if unknown:
        parser.error(f"unknown corners: {', '.join(sorted(unknown))}")

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in chosen:
            for seed in range(1, args.samples + 1):
                folder = os.path.join(args.run_dir, f"{corner[0]}_sample_{seed}")
                jobs[(corner[0], seed)] = pool.submit(run, corner, seed, folder)
    results = {key: future.result() for key, future in jobs.items()}

    command = "python3 scripts/opamp_startup.py " + " ".join(argv if argv is not None else sys.argv[1:])
    failed = sum(verdict(figures, problems, case, stage) != "pass"
                 for figures, problems in results.values()
                 for case in ("dead", "ramp") for stage in STAGES)
    lines = [f"Op-amp start-up runs, {command.strip()}", "",
             "Start-up from the dead state and from the supply ramp, each case and stage:", ""]
    lines += run_table(results)
    lines += ["", "Power-down release, first sample of each corner:", ""]
    lines += release_table(results, 1)
    notes = failure_notes(results)
    lines += ["", "Failing cases, node voltages at the end:", ""] + (notes or ["none"])
    lines += ["", f"{failed} of {len(results) * 2 * len(STAGES)} start-up cases fail "
                  f"(dead state and supply ramp); power-down release is listed apart"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    os.makedirs(args.run_dir, exist_ok=True)
    with open(os.path.join(args.run_dir, "opamp_startup.txt"), "w") as handle:
        handle.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
