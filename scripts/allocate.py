# ----------------------------------------------------------------------------
# allocate.py : LPF1 gain from the chain current and its noise
# ----------------------------------------------------------------------------
"""Fit K, gamma and A0 to the op-amp bench and choose G1 by current and noise.

The current is equation (11) of "An Integrated Low Power CMOS Baseband Analog
Design for Direct Conversion Receiver", Section 2, with K, gamma and A0 from
equations (3) to (5). G1 is the least-current point of the grid whose
predicted input noise at maximum gain meets the specification's noise limit
less a margin. The bench runs at the slow hot corner, where the chain is
noisiest, so both the fit and the noise prediction are made there.

The noise prediction refers every stage to the source's open-circuit voltage
at 500 kHz, with the source resistors noiseless as in the noise testbench:
the resistors of each stage through its own transfer, each op-amp's input
noise from the fitted gamma and the bench's gm at that stage's bias, and the
PGA tap trees at their budget resistance at typical. Each rppd's noise power
is scaled by the corner's absolute temperature and by the resistance of the
bench's rppd bar against its typical value. It leaves out flicker noise
(gamma is read at 4 MHz), the bias and CMFB circuits, the capbank switches,
the servo apart from its injection resistors, and the op-amps' finite gain
and bandwidth.
"""

import argparse
import math
import os
import subprocess
import sys

import numpy as np
from scipy import optimize

SCRIPTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(SCRIPTS)
sys.path.insert(0, SCRIPTS)
sys.path.insert(0, ROOT)

import network  # noqa: E402
import write_values  # noqa: E402
from sunlath import kit  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "blocks", "opamp_fit.sp")
TABLE_NAME = "opamp_fit.txt"
COLUMNS = ("ibias_a", "idd_a", "gm_s", "a0", "vn_v", "av", "iip3_v", "rbar_ohm")
BAR_LENGTH = 100e-6             # the bench's rppd bar, 1 um wide

# name, MOS, rppd and cap_cmim corner, temperature (C), supply (V)
NOISE_CORNER = ("ss_hot", "ss", "wcs", "wcs", 125, 1.08)

BOLTZMANN = network.BOLTZMANN
KELVIN = network.KELVIN

# ---------------------------------------------------------------- chain constants
# Every voltage is differential and every IIP3 a peak amplitude, as the bench reads it.
R_SOURCE = 500.0
NOISE_LIMIT = 35e-9                                                  # specification, 500 kHz
NOISE_MARGIN = 20.0                                                  # percent under the limit
NOISE_TARGET = NOISE_LIMIT * (1 - NOISE_MARGIN / 100)
V_IIP3 = math.sqrt(2) * 10 ** (-3 / 20)                              # -3 dBV design target
F_CHAIN = 1 + NOISE_TARGET ** 2 / (4 * BOLTZMANN * KELVIN * R_SOURCE)
A_TOTAL = 10 ** (network.MAX_GAIN_DB / 20)
PGA1_MAX_DB = network.PGA1_GAINS_DB[-1]
TONES = (3e6, 5.5e6)
G1_GRID = np.arange(13) * 0.5

# op-amp bias of each stage, from the bias cell's mirrors of the 10 uA reference
STAGE_BIAS = {"lpf1": 20e-6, "pga1": 10e-6, "lpf2": 10e-6, "pga2": 10e-6}
TAPSEL_OHMS = 2e3               # tap tree per side, budget at typical


class AllocateError(Exception):
    """A bench run or table that can't give the fit."""


# ---------------------------------------------------------------- bench
def run_bench(folder, corner=NOISE_CORNER):
    """Run opamp_fit.sp at corner in folder and return the path of its table."""
    try:
        env = kit.run_folder(folder)
    except OSError as error:
        raise AllocateError(f"can't copy {error.filename}: {error.strerror}") from None
    deck = os.path.join(folder, os.path.basename(BENCH))
    try:
        with open(BENCH) as handle:
            text = kit.at_corner(handle.read(), *corner[1:], os.path.join(ROOT, "build"))
        with open(deck, "w") as handle:
            handle.write(text)
    except (OSError, kit.CornerError) as error:
        raise AllocateError(f"can't set {BENCH} to {corner[0]} in {folder}: {error}") from None

    table = os.path.join(folder, TABLE_NAME)
    if os.path.exists(table):
        os.remove(table)
    log = os.path.join(folder, "opamp_fit.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, env=env,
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


def amp_densities(table, gamma):
    """Input noise of each stage's op-amp, 4kT*gamma/gm with gm read from the bench at its bias."""
    order = np.argsort(table["ibias_a"])
    bias, gm = table["ibias_a"][order], table["gm_s"][order]
    densities = {}
    for stage, current in STAGE_BIAS.items():
        if not bias[0] <= current <= bias[-1]:
            raise AllocateError(f"{stage}'s bias of {current * 1e6:g} uA lies outside the bench's "
                                f"{bias[0] * 1e6:g} to {bias[-1] * 1e6:g} uA")
        stage_gm = math.exp(np.interp(math.log(current), np.log(bias), np.log(gm)))
        densities[stage] = math.sqrt(4 * BOLTZMANN * KELVIN * gamma / stage_gm)
    return densities


def heat(table, temp):
    """Noise power of the bench's rppd bar at its corner over that of its design value at 27 C."""
    ratio = float(np.mean(table["rbar_ohm"])) / network.rppd_resistance(BAR_LENGTH)
    return ratio * (273.15 + temp) / KELVIN


# ---------------------------------------------------------------- chain current
def biquad(freq, q):
    """Low-pass biquad at F0 relative to its DC gain, as a complex number."""
    x = freq / network.F0
    return 1 / complex(1 - x * x, x / q)


def lpf1_response(freq):
    """LPF1 magnitude relative to its DC gain."""
    return abs(biquad(freq, network.Q_LPF1))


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


# ---------------------------------------------------------------- noise
def gain_ahead(gains, count):
    """Magnitude of the gain ahead of each of count stages in a row."""
    ahead = [1.0]
    for gain in gains[:count - 1]:
        ahead.append(ahead[-1] * abs(gain))
    return ahead


def predict_noise(g1_db, amps, rppd_heat=1.0, freq=network.NOISE_HZ):
    """Input-referred noise at maximum gain: total, each stage's share and each element's.

    Every share is referred to the chain input, and rppd_heat scales every
    rppd's noise power as heat() gives it. Raises ValueError when the network
    has no values for this G1.
    """
    values = network.network(g1_db)
    unit = network.CAP_UNIT

    # LPF1, whose R1 holds half the source, and the servo's injection bars at node X
    r1 = values["lpf1_r1"] + network.SOURCE_SIDE
    lpf1, amp_gain = network.mfb_noise((r1, values["lpf1_r2"], values["lpf1_r3"]),
                                       2 * network.LPF1_C1_UNITS * unit,
                                       network.LPF1_C2_UNITS * unit, freq, quiet=network.SOURCE_SIDE,
                                       heat=rppd_heat)
    lpf1["servo_rinj"] = network.thermal(values["servo_rinj"], rppd_heat) * r1 / values["servo_rinj"]
    lpf1["opamp"] = amps["lpf1"] * amp_gain

    # LPF2 with its own capacitor set
    lpf2, amp_gain = network.mfb_noise((values["lpf2_r1"], values["lpf2_r2"], values["lpf2_r3"]),
                                       2 * values["lpf2_c1_units"] * unit,
                                       values["lpf2_c2_units"] * unit, freq, heat=rppd_heat)
    lpf2["opamp"] = amps["lpf2"] * amp_gain

    # PGAs at their top taps, the tap tree in series with the op-amp input
    pgas = {}
    for stage in ("pga1", "pga2"):
        segments = values[f"{stage}_seg"]
        parts, amp_gain = network.pga_noise(segments[0], sum(segments) - segments[0], rppd_heat)
        parts["tap_tree"] = network.thermal(TAPSEL_OHMS) * amp_gain
        parts["opamp"] = amps[stage] * amp_gain
        pgas[stage] = parts

    stages = {"lpf1": lpf1, "pga1": pgas["pga1"], "lpf2": lpf2, "pga2": pgas["pga2"]}
    gains = [10 ** (g1_db / 20) * biquad(freq, network.Q_LPF1),
             10 ** (PGA1_MAX_DB / 20),
             10 ** ((6.0 - g1_db) / 20) * biquad(freq, network.Q_LPF2)]
    ahead = gain_ahead(gains, len(stages))
    shares, elements = {}, []
    for (stage, parts), divisor in zip(stages.items(), ahead):
        shares[stage] = math.sqrt(sum(value ** 2 for value in parts.values())) / divisor
        elements += [(f"{stage}.{name}", value / divisor) for name, value in parts.items()]
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares, sorted(elements, key=lambda item: -item[1])


def choose(grid, totals, noise, limit):
    """Index of the least-current grid point whose predicted noise is at most limit.

    noise holds None where the network has no values for that G1.
    """
    candidates = [index for index in range(len(grid))
                  if noise[index] is not None and noise[index] <= limit]
    if not candidates:
        raise AllocateError(f"no G1 on the grid meets {limit * 1e9:.1f} nV/rtHz")
    return min(candidates, key=lambda index: (totals[index], grid[index]))


# ---------------------------------------------------------------- report
def report_detail(table, constants, e_f):
    gamma_rows, k_rows = row_estimates(table)
    print("Bias points")
    print(f"  {'ibias uA':>8} {'I uA':>8} {'gm mS':>7} {'A0 dB':>6} {'vn nV':>6} {'IIP3 V':>7}"
          f" {'gamma':>6} {'K uV':>6}")
    for index in range(len(table["ibias_a"])):
        print(f"  {1e6 * table['ibias_a'][index]:8.2f} {1e6 * table['idd_a'][index]:8.1f}"
              f" {1e3 * table['gm_s'][index]:7.3f} {20 * math.log10(table['a0'][index]):6.2f}"
              f" {1e9 * table['vn_v'][index]:6.3f} {table['iip3_v'][index]:7.3f}"
              f" {gamma_rows[index]:6.3f} {1e6 * k_rows[index]:6.3f}")
    print(f"  rms log residual of the fit {constants['spread']:.4f}")
    print(f"Chain constants: R_s {R_SOURCE:g} ohm, V_IIP3 {V_IIP3:.4f} V peak, F {F_CHAIN:.2f}"
          f" ({10 * math.log10(F_CHAIN):.2f} dB), A_total {network.MAX_GAIN_DB:g} dB,"
          f" E_f {10 * math.log10(e_f):.2f} dB")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", help="read this bench table, made at the noise corner, instead of"
                                        " running the bench")
    parser.add_argument("--run-dir", default=os.path.join(ROOT, "build", "allocate"),
                        help="working folder of the bench run")
    parser.add_argument("--margin", type=float, default=NOISE_MARGIN,
                        help="percent of the noise limit kept in hand (default %(default)g)")
    parser.add_argument("--detail", action="store_true",
                        help="also print the bias points and every noise element of the chosen G1")
    parser.add_argument("--write", action="store_true",
                        help="regenerate the values file and LPF2's capacitor units for the chosen G1")
    parser.add_argument("--out", default=os.path.join(ROOT, "spice", "values.spice"))
    parser.add_argument("--lpf2", default=os.path.join(ROOT, "spice", "lpf2.spice"))
    args = parser.parse_args(argv)
    if not 0 <= args.margin < 100:
        parser.error("the margin must lie in 0 to 100 percent")
    limit = NOISE_LIMIT * (1 - args.margin / 100)

    try:
        path = args.table if args.table else run_bench(args.run_dir)
        table = read_table(path)
        constants = fit(table)
        amps = amp_densities(table, constants["gamma"])
        rppd_heat = heat(table, NOISE_CORNER[4])
    except AllocateError as error:
        print(f"allocate: error: {error}", file=sys.stderr)
        return 1

    e_f = filter_factor()
    if args.detail:
        report_detail(table, constants, e_f)
    name, mos, res, cap, temp, vdd = NOISE_CORNER
    print(f"Corner {name}: {mos} MOS, rppd and cap_cmim {res}/{cap}, {vdd:g} V, {temp} C;"
          f" rppd noise power {rppd_heat:.3f} times its design value's at 27 C")
    print(f"Op-amp fit over {len(table['ibias_a'])} bias points: K = {constants['k'] * 1e6:.3f} uV,"
          f" gamma = {constants['gamma']:.3f}, A0 = {20 * math.log10(constants['a0']):.2f} dB")
    print(f"Equation (11) at {network.MAX_GAIN_DB:g} dB, E_f = {10 * math.log10(e_f):.1f} dB;"
          f" input noise at {network.NOISE_HZ / 1e3:g} kHz against {limit * 1e9:.1f} nV/rtHz"
          f" ({NOISE_LIMIT * 1e9:g} less {args.margin:g} %)")
    print(f"  {'G1 dB':>5} {'cell 1 uA':>9} {'cell 2 uA':>9} {'total uA':>9} {'noise nV':>8}  LPF2 C1, C2")
    totals, noise, predictions = [], [], []
    for g1 in G1_GRID:
        cell1, cell2 = chain_current(cell1_gain(g1), constants["k"], constants["gamma"],
                                     constants["a0"], e_f)
        totals.append(cell1 + cell2)
        try:
            predictions.append(predict_noise(g1, amps, rppd_heat))
            values = network.network(g1)
            noise.append(predictions[-1][0])
            caps = f"{values['lpf2_c1_units']}, {values['lpf2_c2_units']}"
            density = f"{noise[-1] * 1e9:8.2f}"
        except ValueError:
            predictions.append(None)
            noise.append(None)
            caps, density = "none", f"{'-':>8}"
        print(f"  {g1:5.1f} {1e6 * cell1:9.4f} {1e6 * cell2:9.4f} {1e6 * totals[-1]:9.4f} {density}  {caps}")

    try:
        index = choose(G1_GRID, totals, noise, limit)
    except AllocateError as error:
        print(f"allocate: error: {error}", file=sys.stderr)
        return 1
    chosen = float(G1_GRID[index])
    total, shares, elements = predictions[index]
    print(f"Chosen G1 = {chosen:g} dB, the least current with noise at most {limit * 1e9:.1f} nV/rtHz")
    print(f"Predicted noise {total * 1e9:.2f} nV/rtHz: "
          + ", ".join(f"{stage.upper()} {value * 1e9:.2f}" for stage, value in shares.items()))

    if args.detail:
        print()
        print(f"Noise elements at G1 = {chosen:g} dB, referred to the input (nV/rtHz)")
        for name, value in elements:
            print(f"  {name:<18} {value * 1e9:7.3f}")
        print(f"  {'source':<18} {network.thermal(R_SOURCE / 2) * 1e9:7.3f}  (not in the figure)")

    if args.write:
        try:
            write_values.main(["--g1-db", f"{chosen:g}", "--out", args.out, "--lpf2", args.lpf2])
        except (OSError, ValueError) as error:
            print(f"allocate: error: can't write the values: {error}", file=sys.stderr)
            return 1
        print(f"Wrote {os.path.relpath(args.out, ROOT)} and LPF2's capacitor units in"
              f" {os.path.relpath(args.lpf2, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
