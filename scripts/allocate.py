# ----------------------------------------------------------------------------
# allocate.py : LPF1 gain from the op-amp fit and the chain current
# ----------------------------------------------------------------------------
"""Fit K, gamma and A0 to the op-amp bench and choose G1 by the chain current.

The equations are (3) to (11) of "An Integrated Low Power CMOS Baseband Analog
Design for Direct Conversion Receiver", Section 2.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys

import numpy as np
from scipy import optimize

SCRIPTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(SCRIPTS)
sys.path.insert(0, SCRIPTS)

import network  # noqa: E402
import write_values  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "blocks", "opamp_fit.sp")
TABLE_NAME = "opamp_fit.txt"
COLUMNS = ("ibias_a", "idd_a", "gm_s", "a0", "vn_v", "av", "iip3_v")

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# ---------------------------------------------------------------- chain constants
# Every voltage is differential and every IIP3 a peak amplitude, as the bench reads it.
R_SOURCE = 500.0
V_IIP3 = math.sqrt(2) * 10 ** (-3 / 20)                              # -3 dBV design target
F_CHAIN = 1 + (28e-9) ** 2 / (4 * BOLTZMANN * KELVIN * R_SOURCE)     # 28 nV/rtHz target
A_TOTAL = 10 ** (network.MAX_GAIN_DB / 20)
PGA1_MAX_DB = network.PGA1_GAINS_DB[-1]
TONES = (3e6, 5.5e6)
G1_GRID = np.arange(13) * 0.5


class AllocateError(Exception):
    """A bench run or table that can't give the fit."""


# ---------------------------------------------------------------- bench
def run_bench(folder):
    """Run opamp_fit.sp in folder and return the path of its table."""
    os.makedirs(folder, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")

    # ngspice loads the kit's OSDI models only through a .spiceinit in its working folder.
    init = os.path.join(env["PDK_ROOT"], env["PDK"], "libs.tech", "ngspice", ".spiceinit")
    try:
        shutil.copyfile(init, os.path.join(folder, ".spiceinit"))
    except OSError as error:
        raise AllocateError(f"can't copy the kit's {init}: {error.strerror}") from None

    table = os.path.join(folder, TABLE_NAME)
    if os.path.exists(table):
        os.remove(table)
    log = os.path.join(folder, "opamp_fit.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", BENCH], cwd=folder, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise AllocateError(f"can't run ngspice: {error.strerror}") from None
    if result.returncode != 0:
        raise AllocateError(f"ngspice exited with {result.returncode}, see {log}")
    return table


def read_table(path):
    """Columns of the bench table as numpy arrays; every value must be a positive number."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AllocateError(f"can't read bench table {path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise AllocateError(f"{path}: bench table is empty")
    header = lines[0][1]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise AllocateError(f"{path}:{lines[0][0]}: header has no {', '.join(missing)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise AllocateError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise AllocateError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise AllocateError(f"{path}:{number}: every value must be positive and finite")
        rows.append(values)
    if len(rows) < 3:
        raise AllocateError(f"{path}: {len(rows)} bias points, the fit needs at least 3")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in COLUMNS}


# ---------------------------------------------------------------- fit
# gamma follows (4) and (5): the differential input noise is 4kT*gamma/gm, gm of
# one input device. V_GT in (3) is taken as 2*I/gm with I the whole supply
# current, so that (7) and (11) return supply current. (3) uses each row's own
# A0, so the drift of A0 with bias does not leak into K.
def row_estimates(table):
    """gamma and K of each bias point on its own."""
    gamma = table["vn_v"] ** 2 * table["gm_s"] / (4 * BOLTZMANN * KELVIN)
    overdrive = 2 * table["idd_a"] / table["gm_s"]
    k = table["iip3_v"] ** 2 / (overdrive * (1 + table["a0"] / table["av"]) ** 3)
    return gamma, k


def fit(table):
    """Least-squares K (V), gamma and A0 over every bias point, on log residuals."""
    overdrive = 2 * table["idd_a"] / table["gm_s"]
    feedback = (1 + table["a0"] / table["av"]) ** 3

    def residuals(params):
        k, gamma, a0 = np.exp(params)
        noise = np.log(table["vn_v"] ** 2 * table["gm_s"] / (4 * BOLTZMANN * KELVIN * gamma))
        linearity = np.log(table["iip3_v"] ** 2 / (k * overdrive * feedback))
        gain = np.log(table["a0"] / a0)
        return np.concatenate((noise, linearity, gain))

    start = np.log([1e-6, 1.0, float(np.median(table["a0"]))])
    result = optimize.least_squares(residuals, start)
    if not result.success:
        raise AllocateError(f"fit did not converge: {result.message}")
    k, gamma, a0 = np.exp(result.x)
    spread = float(np.sqrt(np.mean(result.fun ** 2)))
    return {"k": k, "gamma": gamma, "a0": a0, "spread": spread}


# ---------------------------------------------------------------- chain current
def lpf1_response(freq):
    """LPF1 magnitude relative to its DC gain."""
    x = freq / network.F0
    return 1 / math.sqrt((1 - x * x) ** 2 + (x / network.Q_LPF1) ** 2)


def filter_factor():
    """E_f of cell 2: LPF1 attenuates both tones before cell 2, the low one twice in 2*f_low - f_high."""
    low, high = TONES
    return 1 / (lpf1_response(low) ** 2 * lpf1_response(high))


def chain_current(av1, k, gamma, a0, e_f, a_total=A_TOTAL, r_source=R_SOURCE,
                  v_iip3=V_IIP3, f_chain=F_CHAIN):
    """Cell 1 and cell 2 terms of equation (11) at cell 1 gain av1 (linear)."""
    scale = 4 * v_iip3 ** 2 / (2 * r_source * k * f_chain)
    cell1 = scale * (gamma + 1 / av1) * (1 + abs(a0 / av1)) ** -3
    cell2 = scale / e_f * (gamma + av1 / a_total) * (1 + abs(av1 * a0 / a_total)) ** -3
    return cell1, cell2


def cell1_gain(g1_db):
    """Cell 1 gain at the chain's maximum, PGA1 at its top step."""
    return 10 ** ((g1_db + PGA1_MAX_DB) / 20)


def accepted(g1_db):
    """True when network.py and write_values.py give every resistor for this G1."""
    try:
        write_values.lines(g1_db)
    except ValueError:
        return False
    return True


def choose(grid, totals, allowed):
    """Least-current grid point, or the allowed point nearest to it."""
    best = int(np.argmin(totals))
    candidates = [index for index in range(len(grid)) if allowed[index]]
    if not candidates:
        raise AllocateError("network.py accepts no G1 on the grid")
    index = min(candidates, key=lambda index: (abs(grid[index] - grid[best]), totals[index]))
    return float(grid[index]), float(grid[best])


# ---------------------------------------------------------------- report
def report(table, constants, e_f):
    gamma_rows, k_rows = row_estimates(table)
    print("Bias points")
    print(f"  {'ibias uA':>8} {'I uA':>8} {'gm mS':>7} {'A0 dB':>6} {'vn nV':>6} {'IIP3 V':>7}"
          f" {'gamma':>6} {'K uV':>6}")
    for index in range(len(table["ibias_a"])):
        print(f"  {1e6 * table['ibias_a'][index]:8.2f} {1e6 * table['idd_a'][index]:8.1f}"
              f" {1e3 * table['gm_s'][index]:7.3f} {20 * math.log10(table['a0'][index]):6.2f}"
              f" {1e9 * table['vn_v'][index]:6.3f} {table['iip3_v'][index]:7.3f}"
              f" {gamma_rows[index]:6.3f} {1e6 * k_rows[index]:6.3f}")
    print()
    print("Fitted constants")
    print(f"  K       {constants['k']:.4e} V")
    print(f"  gamma   {constants['gamma']:.4f}")
    print(f"  A0      {constants['a0']:.1f} ({20 * math.log10(constants['a0']):.2f} dB)")
    print(f"  rms log residual {constants['spread']:.4f}")
    print()
    print("Chain constants")
    print(f"  R_s     {R_SOURCE:g} ohm")
    print(f"  V_IIP3  {V_IIP3:.4f} V peak")
    print(f"  F       {F_CHAIN:.2f} ({10 * math.log10(F_CHAIN):.2f} dB)")
    print(f"  A_total {A_TOTAL:.1f} ({network.MAX_GAIN_DB:g} dB)")
    print(f"  E_f     {e_f:.1f} ({10 * math.log10(e_f):.2f} dB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", help="read this bench table instead of running the bench")
    parser.add_argument("--run-dir", default=os.path.join(ROOT, "build", "allocate"),
                        help="working folder of the bench run")
    parser.add_argument("--write", action="store_true", help="regenerate the values file for the chosen G1")
    parser.add_argument("--out", default=os.path.join(ROOT, "spice", "values.spice"))
    args = parser.parse_args(argv)

    try:
        path = args.table if args.table else run_bench(args.run_dir)
        table = read_table(path)
        constants = fit(table)
    except AllocateError as error:
        print(f"allocate: error: {error}", file=sys.stderr)
        return 1

    e_f = filter_factor()
    report(table, constants, e_f)

    def total(av1):
        return sum(chain_current(av1, constants["k"], constants["gamma"], constants["a0"], e_f))

    print()
    print("Equation (11) at the chain's maximum gain")
    print(f"  {'G1 dB':>5} {'A_v1 dB':>7} {'cell 1 uA':>10} {'cell 2 uA':>10} {'total uA':>10}  network")
    totals, allowed = [], []
    for g1 in G1_GRID:
        cell1, cell2 = chain_current(cell1_gain(g1), constants["k"], constants["gamma"],
                                     constants["a0"], e_f)
        totals.append(cell1 + cell2)
        allowed.append(accepted(g1))
        print(f"  {g1:5.1f} {g1 + PGA1_MAX_DB:7.1f} {1e6 * cell1:10.4f} {1e6 * cell2:10.4f}"
              f" {1e6 * (cell1 + cell2):10.4f}  {'accepted' if allowed[-1] else 'rejected'}")

    free = optimize.minimize_scalar(lambda db: total(10 ** (db / 20)), bounds=(0.0, network.MAX_GAIN_DB),
                                    method="bounded")
    print(f"  least current without the G1 range at A_v1 = {free.x:.2f} dB (G1 = {free.x - PGA1_MAX_DB:.2f} dB)")

    try:
        chosen, best = choose(G1_GRID, totals, allowed)
    except AllocateError as error:
        print(f"allocate: error: {error}", file=sys.stderr)
        return 1
    print()
    print(f"least current on the grid at G1 = {best:g} dB")
    print(f"chosen G1 = {chosen:g} dB")

    if args.write:
        try:
            write_values.main(["--g1-db", f"{chosen:g}", "--out", args.out])
        except OSError as error:
            print(f"allocate: error: can't write {args.out}: {error.strerror}", file=sys.stderr)
            return 1
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
