# ----------------------------------------------------------------------------
# sfdr.py : SFDR against LPF1 gain on the chain model
# ----------------------------------------------------------------------------
"""Sweep G1 at a fixed total op-amp current on the chain model, at typical.

Block runs of each stage's extracted op-amp at three bias points give power laws of
A0, GBW, the non-dominant pole, noise and b3 against bias. For each G1 the
model chain takes its resistors from network.py and each op-amp's parameters
from the laws at its bias, and reads the IIP3 row's two-tone IIP3 at minimum
gain, the same with b3 = 0 as its floor, and the integrated input noise at
maximum gain.
"""

import argparse
import importlib.util
import math
import os
import shutil
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SCRIPTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(SCRIPTS)
sys.path.insert(0, ROOT)
sys.path.insert(0, SCRIPTS)

import allocate  # noqa: E402
import network  # noqa: E402
import write_values  # noqa: E402
from sunlath import cells, curves, measure, model, ngspice, sfdr  # noqa: E402
from sunlath.measure import MeasureError  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


chain_bench = load("chain_bench", os.path.join(ROOT, "benches", "model.py"))

COMMAND = "make sfdr"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
EXTRACTED = os.path.join(ROOT, "build", "layout", "opamp_pex.spice")
PNG = os.path.join(ROOT, "doc", "sfdr.png")
TABLE = os.path.join(ROOT, "doc", "sfdr.rst")
MODELS = "libs.tech/ngspice/models"

# ---------------------------------------------------------------- settings
# Each op-amp is run at these multiples of its stage's design bias. Under
# 0.85 the third harmonic of LPF1's and LPF2's op-amps, with their stages'
# loads, rises faster than 3 dB per dB (3.32 for LPF1 at 10 uA).
BIAS_RATIOS = (0.85, 1.0, 1.3)
TONE_LEVELS = (0.01, 0.01414, 0.02)    # input peak, 0.1 to 0.2 V at the output
TONE_HZ = chain_bench.TONE_HZ
TONE_PERIODS = chain_bench.TONE_PERIODS
CLOSED_RIN = chain_bench.CLOSED_RIN
CLOSED_RFB = chain_bench.CLOSED_RFB
PARAMETERS = ("a0", "gbw", "fnd", "vn", "b3", "cin")

STAGE_BIAS = allocate.STAGE_BIAS
SERVO_BIAS = 10e-6
DESIGN_BIAS = dict(STAGE_BIAS, servo=SERVO_BIAS)
TOTAL = sum(STAGE_BIAS.values())
TUNE_CODE = 14                  # the model testbench's tuning search at tt
TONE_PEAK = 22.36e-3            # per side, -30 dBV differential
# The IIP3 testbench's window (5 to 7 us) still holds the filters' ringing
# from the tones' start at the model's floor, so the window is 6 us later.
# The servo's settling is taken out twice, which needs the record a whole
# window beyond each end.
TONES = (3e6, 5.5e6)
WINDOW = (11e-6, 13e-6)
T_STOP = 15.5e-6


# ---------------------------------------------------------------- corner
def header():
    lines = ["* tt, written by scripts/sfdr.py"]
    for library, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                             ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                             ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")):
        lines.append(f".lib {os.path.join(KIT, MODELS, library)} {section}")
    lines += [".option seed=1 num_threads=1 method=gear", ".temp 27", ".param vdd=1.2", ""]
    return "\n".join(lines)


def prepare(folder):
    """Run folder with the kit's .spiceinit, the typical header and the extracted op-amp.

    benches/model.py's block decks read the corner and the cells through
    SIGNOFF_HEADER and SIGNOFF_NETLIST, so both are set to these files.
    """
    os.makedirs(folder, exist_ok=True)
    # the kit's .spiceinit finds its OSDI models through PDK and PDK_ROOT
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    init = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise MeasureError(f"{init} is missing")
    shutil.copyfile(init, os.path.join(folder, ".spiceinit"))
    if not os.path.isfile(EXTRACTED):
        raise MeasureError(f"{EXTRACTED} is missing, run make pex")
    paths = {"SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
             "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice")}
    with open(paths["SIGNOFF_HEADER"], "w") as handle:
        handle.write(header())
    shutil.copyfile(EXTRACTED, paths["SIGNOFF_NETLIST"])
    os.environ.update(paths)
    os.environ["SIGNOFF_TEMP"] = "27"
    chain_bench.link_osdi(folder)


# ---------------------------------------------------------------- op-amp against bias
def bias_points(stage):
    return [ratio * DESIGN_BIAS[stage] for ratio in BIAS_RATIOS]


def renamed(lines, suffix):
    """Device lines with suffix on each instance name, so a load can be placed more than once."""
    out = []
    for line in lines:
        name, rest = line.split(" ", 1)
        out.append(f"{name}_{suffix} {rest}")
    return out


def bias_deck(kind, unit_f, lpf2_c2_units):
    """Open-loop and noise deck, or the tone deck, of every stage's op-amp at each bias point.

    Each op-amp carries its stage's load at maximum gain, with the capacitor
    units as linear capacitors of the measured unit. The tones have a deck of
    their own, because the open loop's 1 GH inductors stall a transient.
    """
    lines = [f"* op-amp against bias ({kind}), written by scripts/sfdr.py",
             ngspice.signoff_cells(),
             f".include {os.path.join(ROOT, 'spice', 'values.spice')}",
             ".global sub!",
             "vdd   vdd  0 {vdd}",
             "vsub  sub! 0 0",
             "vref  ref  0 0.6",
             "ven   en   0 {vdd}",
             "venb  enb  0 0"]
    if kind == "tone":
        lines += [f".param tone_amp = {TONE_LEVELS[0]}",
                  f"vtonep tonep ref dc 0 sin(0 {{tone_amp/2}} {TONE_HZ:g})",
                  f"vtonen tonen ref dc 0 sin(0 {{-tone_amp/2}} {TONE_HZ:g})"]
    names = []
    for stage in model.STAGES:
        for k, current in enumerate(bias_points(stage)):
            s = f"{stage}_{k}"
            names.append(s)
            if kind == "open":
                lines += [f"* {stage} at {current * 1e6:g} uA, open loop with differential DC feedback only",
                          f"ib_{s} vdd ib_{s} {current:g}",
                          f"rcm_{s} ref vcm_{s} 100k noisy=0"]
                lines += chain_bench.open_loop_amplifier(s, f"vcm_{s} ib_{s} en enb", 0.6, "ref")
                outputs = (f"oop_{s}", f"oon_{s}")
            else:
                lines += [f"* {stage} at {current * 1e6:g} uA, inverting amplifier for the tones",
                          f"ib_{s} vdd ib_{s} {current:g}",
                          f"rcm_{s} ref vcm_{s} 100k"]
                lines += chain_bench.tone_amplifier(s, f"vcm_{s} ib_{s} en enb")
                outputs = (f"cop_{s}", f"con_{s}")
            for side, node in zip(("p", "n"), outputs):
                lines += renamed(chain_bench.stage_load(stage, side, node, "max", lpf2_c2_units, unit_f), k)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if kind == "open":
        lines.append("ac dec 20 1k 1g")
        lines += [f"let a_{s} = mag(v(oop_{s}) - v(oon_{s}))" for s in names]
        lines += [f"let p_{s} = 180 / pi * cph(v(oop_{s}) - v(oon_{s}))" for s in names]
        lines += ["wrdata bias_open_loop.txt " + " ".join(f"a_{s}" for s in names)
                  + " " + " ".join(f"p_{s}" for s in names), "destroy all"]
        for s in names:
            lines += [f"noise v(oop_{s}, oon_{s}) vsig_{s} lin 1 {TONE_HZ:g} {TONE_HZ:g}", "setplot noise1",
                      "let vn = inoise_spectrum", f'echo "bias_vn_{s} = $&vn"', "destroy all"]

        # input capacitance, inputs driven 0.5 V each in antiphase
        for s in names:
            lines += [f"alter @vsig_{s}[acmag] = 0.5", f"alter @vsgn_{s}[acmag] = 0.5",
                      f"alter @vsgn_{s}[acphase] = 180"]
        lines.append(f"ac lin 1 {chain_bench.UNIT_HZ:g} {chain_bench.UNIT_HZ:g}")
        for s in names:
            lines += [f"let cin_{s} = -imag(i(vsig_{s}))", f'echo "bias_cin_{s} = $&cin_{s}"']
        lines.append("destroy all")
    else:
        # the third harmonic lies near 1 uV at the lowest level
        lines.append("option reltol=1e-5 vntol=1e-9 abstol=1e-12")
        for level, amplitude in enumerate(TONE_LEVELS):
            lines += [f"alterparam tone_amp = {amplitude}", "reset", "tran 5n 6u 0 5n"]
            lines += [f"let d_{s} = v(cop_{s}) - v(con_{s})" for s in names]
            lines += [f"wrdata bias_tone_{level}.txt " + " ".join(f"d_{s}" for s in names), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def opamp_points(folder, unit_f, lpf2_c2_units):
    """A0, GBW, fnd, vn, b3 and third-harmonic slope of each stage's op-amp at each bias point."""
    log = ngspice.run(folder, "bias_open", bias_deck("open", unit_f, lpf2_c2_units))
    ngspice.run(folder, "bias_tone", bias_deck("tone", unit_f, lpf2_c2_units))
    names = [f"{stage}_{k}" for stage in model.STAGES for k in range(len(BIAS_RATIOS))]
    noise = dict(ngspice.figures(log))
    open_loop = measure.read_wrdata(os.path.join(folder, "bias_open_loop.txt"),
                                    ["frequency"] + [f"a_{s}" for s in names] + [f"p_{s}" for s in names])
    tones = [measure.read_wrdata(os.path.join(folder, f"bias_tone_{level}.txt"),
                                 ["time"] + [f"d_{s}" for s in names])
             for level in range(len(TONE_LEVELS))]
    beta = CLOSED_RIN / (CLOSED_RIN + CLOSED_RFB)
    rows = {stage: [] for stage in model.STAGES}
    for stage in model.STAGES:
        for k, current in enumerate(bias_points(stage)):
            s = f"{stage}_{k}"
            where = f"{stage}'s op-amp at {current * 1e6:g} uA"
            a0, gbw, second, ratio = model.pole_pair(open_loop["frequency"], open_loop[f"a_{s}"],
                                                     open_loop[f"p_{s}"], chain_bench.BAND[1])
            if ratio < chain_bench.MIN_POLE_RATIO:
                raise MeasureError(f"{where}: open-loop pole {ratio:.2f} times above the record's start")
            for name in (f"bias_vn_{s}", f"bias_cin_{s}"):
                if name not in noise:
                    raise MeasureError(f"bias_open.log has no {name}")
            levels, thirds = [], []
            for record in tones:
                first, third = model.harmonics(record["time"], record[f"d_{s}"], TONE_HZ, TONE_PERIODS)
                levels.append(first)
                thirds.append(third)
            try:
                b3, slope = model.third_order(levels, thirds, beta, a0, gbw, TONE_HZ)
            except MeasureError as error:
                raise MeasureError(f"{where}: {error}") from None
            rows[stage].append({"ibias": current, "a0": a0, "gbw": gbw,
                                "fnd": min(second, chain_bench.NO_POLE),
                                "vn": float(noise[f"bias_vn_{s}"]), "b3": b3, "slope": slope,
                                "cin": model.capacitance(float(noise[f"bias_cin_{s}"]), chain_bench.UNIT_HZ)})
    return rows


def relation(rows):
    """Power law of every parameter of each stage; fnd has none when a point shows no second pole."""
    laws = {}
    for stage, points in rows.items():
        currents = [row["ibias"] for row in points]
        laws[stage] = {}
        for name in PARAMETERS:
            values = [row[name] for row in points]
            if name == "fnd" and any(value >= chain_bench.NO_POLE for value in values):
                laws[stage][name] = (chain_bench.NO_POLE, 0.0, 0.0)
                continue
            laws[stage][name] = sfdr.power_law(currents, values)
    return laws


def amp_at(stage, laws, current):
    points = bias_points(stage)
    return {name: sfdr.evaluate(laws[name], current, (points[0], points[-1])) for name in PARAMETERS}


def stage_amps(laws, currents):
    """Each stage's op-amp at its bias, the same for both gains' chains."""
    amp = {stage: amp_at(stage, laws[stage], current) for stage, current in currents.items()}
    amp["servo"] = amp_at("servo", laws["servo"], SERVO_BIAS)
    return {gain: amp for gain in chain_bench.GAINS}


# ---------------------------------------------------------------- passives
def design_lpf2_c2():
    """LPF2's C2 units for the G1 of spice/values.spice, which the block decks' loads take."""
    _, g1_db = model.read_lengths(chain_bench.VALUES)
    return network.network(g1_db)["lpf2_c2_units"]


def passive_values(folder):
    """rppd and capacitor values from benches/model.py's open-loop and tap tree decks.

    The open-loop deck's op-amp fixtures run with 0.6 V common modes and
    only its passives are kept.
    """
    levels = {stage: (0.6, 0.6) for stage in model.STAGES}
    logs = [chain_bench.run_block(folder, kind, TUNE_CODE, design_lpf2_c2(), levels=levels)
            for kind in ("open", "taps")]
    return chain_bench.passives(chain_bench.block_values("\n".join(logs)))


def lengths_for(folder, g1_db):
    """rppd lengths for g1_db, written to the run folder and read back as the bench reads them."""
    path = os.path.join(folder, f"values_g1_{g1_db:g}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(write_values.lines(g1_db)) + "\n")
    lengths, written = model.read_lengths(path)
    if written != g1_db:
        raise MeasureError(f"{path} names G1 = {written:g} dB, not {g1_db:g}")
    return lengths


# ---------------------------------------------------------------- model decks
def model_lines(tag, rppd, caps, lengths, amps, units):
    lines = chain_bench.chain_lines(tag, rppd, caps, lengths, amps, units)
    sources = [k for k, line in enumerate(lines) if line.startswith((f"rsp_{tag} ", f"rsn_{tag} "))]
    if len(sources) != 2:
        raise MeasureError("the model chain has no pair of source resistors")
    # the source resistors are noiseless, as in the noise testbench
    for k in sources:
        lines[k] += " noisy=0"
    return lines


def deck_start(title):
    return [f"* {title}, written by scripts/sfdr.py", ".control", "pre_osdi sunlath_opamp.osdi", ".endc",
            ngspice.inline(os.path.join(ROOT, "model", "chain.spice")), ".temp 27", "vcms cms 0 0.6"]


def iip3_deck(chain, record):
    lines = deck_start("two-tone IIP3 of the chain model at minimum gain") + [
        f"vinp  sp sp2 dc 0 ac 0.5     sin(0 {TONE_PEAK:g} 3meg)",
        f"vinp2 sp2 cms dc 0           sin(0 {TONE_PEAK:g} 5.5meg)",
        f"vinn  sn sn2 dc 0 ac 0.5 180 sin(0 {-TONE_PEAK:g} 3meg)",
        f"vinn2 sn2 cms dc 0           sin(0 {-TONE_PEAK:g} 5.5meg)",
    ] + chain + [
        ".control", "set wr_singlescale", "set wr_vecnames",
        "ac lin 1 0.5meg 0.5meg",
        "let gain_im3 = mag((v(outp_min) - v(outn_min)) / (v(sp) - v(sn)))",
        'echo "gain_im3 = $&gain_im3"', "destroy all",
        # The model is linear apart from b3, so fixed 1 ns steps (trtol = 1e6)
        # and tight tolerances leave its own floor far under the product.
        "option reltol = 1e-7 abstol = 1e-15 vntol = 1e-12 trtol = 1e6",
        f"tran 0.5n {T_STOP:g} 0 1n",
        "let t_last = time[length(time) - 1]",
        f"if t_last < {T_STOP:g} - 1e-12",
        '  echo "error: the transient stopped at $&t_last s"',
        "  quit 1", "end",
        "let vin = v(sp) - v(sn)",
        "let vout = v(outp_min) - v(outn_min)",
        f"wrdata {record} vin vout", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(chain):
    lines = deck_start("input noise of the chain model at maximum gain") + [
        "vinp sp cms dc 0 ac 1",
        "vinn sn cms dc 0",
    ] + chain + [
        ".control", "set wr_singlescale", "set wr_vecnames",
        "noise v(outp_max, outn_max) vinp dec 20 10k 2meg",
        "setplot noise1",
        "wrdata noise_density.txt inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def read_iip3(folder, name, log):
    """IIP3 (dBV) as iip3_post.py reads it, with the output's settling taken out twice."""
    gains = [float(value) for figure, value in ngspice.figures(log) if figure == "gain_im3"]
    if len(gains) != 1:
        raise MeasureError(f"{name}.log printed no single gain_im3")
    record = measure.read_wrdata(os.path.join(folder, f"{name}.txt"), ["time", "vin", "vout"])
    low, high, _, _ = measure.two_tone(record["time"], record["vin"], *TONES, *WINDOW)
    times, output = sfdr.detrended(record["time"], record["vout"], WINDOW[1] - WINDOW[0])
    _, _, im3, _ = measure.two_tone(times, output, *TONES, *WINDOW, drift=True)
    return measure.iip3_dbv(low, high, im3, gains[0])


def run_iip3(folder, name, chain):
    return read_iip3(folder, name, ngspice.run(folder, name, iip3_deck(chain, f"{name}.txt")))


def sweep_point(folder, g1_db, rppd, caps, amps):
    """IIP3, its floor, the integrated noise and SFDR at one G1."""
    point = os.path.join(folder, f"g1_{g1_db:g}")
    os.makedirs(point, exist_ok=True)
    chain_bench.link_osdi(point)
    lengths = lengths_for(point, g1_db)
    values = network.network(g1_db)
    units = {"lpf1": (network.LPF1_C1_UNITS, network.LPF1_C2_UNITS),
             "lpf2": (values["lpf2_c1_units"], values["lpf2_c2_units"])}
    linear = {gain: {stage: dict(amp, b3=0.0) for stage, amp in stages.items()}
              for gain, stages in amps.items()}
    reading = run_iip3(point, "iip3", model_lines("min", rppd, caps, lengths, amps, units))
    floor = run_iip3(point, "iip3_floor", model_lines("min", rppd, caps, lengths, linear, units))
    ngspice.run(point, "noise", noise_deck(model_lines("max", rppd, caps, lengths, amps, units)))
    density = measure.read_wrdata(os.path.join(point, "noise_density.txt"), ["frequency", "inoise_spectrum"])
    noise = sfdr.noise_dbv(density["frequency"], density["inoise_spectrum"])
    spot = float(np.interp(network.NOISE_HZ, density["frequency"], density["inoise_spectrum"]))
    result = {"g1": g1_db, "iip3": reading, "floor": floor, "noise": noise, "spot": spot,
              "sfdr": None, "error": None}
    try:
        sfdr.floor_margin(reading, floor)
        result["sfdr"] = sfdr.sfdr_db(reading, noise)
    except MeasureError as error:
        result["error"] = str(error)
    return result


# ---------------------------------------------------------------- outputs
def stamp(revision):
    return f"Generated by {COMMAND} at commit {revision}, chain model at tt"


UNITS = {"a0": ("V/V", 1.0), "gbw": ("MHz", 1e-6), "fnd": ("MHz", 1e-6), "vn": ("nV/rtHz", 1e9),
         "b3": ("1/V^2", 1.0), "cin": ("pF", 1e12)}


def rst_table(intro, header, rows):
    out = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def write_table(path, revision, rows, laws, currents, results):
    out = [".. " + "-" * 75,
           ".. sfdr.rst : SFDR sweep on the chain model, generated by scripts/sfdr.py",
           ".. " + "-" * 75,
           "",
           f".. {stamp(revision)}. Do not edit by hand.",
           "",
           "SFDR sweep on the chain model",
           "=============================",
           "",
           f"{stamp(revision)}. Every op-amp parameter p follows its bias I as"
           " p = p_10 (I / 10 uA)^n, fitted to the block runs of each stage's op-amp with its"
           " stage's load at maximum gain (extracted cell, typical).",
           ""]
    law_rows = []
    for stage in model.STAGES:
        for name in PARAMETERS:
            unit, scale = UNITS[name]
            reference, exponent, residual = laws[stage][name]
            law_rows.append([stage.upper(), f"{name} ({unit})", f"{reference * scale:.4g}",
                             f"{exponent:.3f}", f"{residual:.4f}"])
    out += rst_table("The fitted constants are listed below, with the rms residual of the natural log.",
                     ["Stage", "Parameter", "p_10", "n", "Residual"], law_rows)
    point_rows = [[stage.upper(), f"{row['ibias'] * 1e6:g}", f"{20 * math.log10(row['a0']):.2f}",
                   f"{row['gbw'] * 1e-6:.2f}", f"{row['fnd'] * 1e-6:.4g}", f"{row['vn'] * 1e9:.3f}",
                   f"{row['b3']:.4g}", f"{row['slope']:.3f}"]
                  for stage in model.STAGES for row in rows[stage]]
    out += rst_table("The block runs gave these points.",
                     ["Stage", "Bias (uA)", "A0 (dB)", "GBW (MHz)", "fnd (MHz)", "vn (nV/rtHz)", "b3 (1/V^2)",
                      "HD3 slope (dB/dB)"], point_rows)
    bias_rows = [[stage.upper(), f"{value * 1e6:g}"] for stage, value in currents.items()]
    bias_rows.append(["SERVO (not in the total)", f"{SERVO_BIAS * 1e6:g}"])
    out += rst_table(f"Every G1 point holds the stages at the biases below, {TOTAL * 1e6:g} uA in all.",
                     ["Stage", "Bias (uA)"], bias_rows)
    sweep_rows = []
    for result in results:
        figure = f"{result['sfdr']:.2f}" if result["sfdr"] is not None else "none (floor)"
        sweep_rows.append([f"{result['g1']:.1f}", f"{result['iip3']:.2f}", f"{result['floor']:.2f}",
                           f"{result['spot'] * 1e9:.2f}", f"{result['noise']:.2f}", figure])
    out += rst_table("Each G1 gave the following. The floor is the IIP3 read with b3 = 0 in every op-amp.",
                     ["G1 (dB)", "IIP3 (dBV)", "Floor (dBV)", "Noise at 500 kHz (nV/rtHz)",
                      "Noise, 100 kHz to 1 MHz (dBV)", "SFDR (dB)"], sweep_rows)
    with open(path, "w") as handle:
        handle.write("\n".join(out))


def draw(path, revision, results):
    kept = [result for result in results if result["sfdr"] is not None]
    grid = [result["g1"] for result in kept]
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    figures = [result["sfdr"] for result in kept]
    axes[0].plot(grid, figures, "o-", color="C0")
    axes[0].set_ylabel("SFDR (dB)")
    # a scale of at least 4 dB, so that a flat sweep reads as flat
    middle = (max(figures) + min(figures)) / 2
    half = max(2.0, (max(figures) - min(figures)) / 2 + 0.5)
    axes[0].set_ylim(middle - half, middle + half)
    axes[1].plot(grid, [result["iip3"] for result in kept], "o-", color="C1")
    axes[1].set_ylabel("IIP3, minimum gain (dBV)", color="C1")
    noise_axis = axes[1].twinx()
    noise_axis.plot(grid, [result["noise"] for result in kept], "s-", color="C2")
    noise_axis.set_ylabel("input noise, maximum gain,\n100 kHz to 1 MHz (dBV)", color="C2", fontsize=8)
    axes[1].set_xlabel("G1, LPF1 gain (dB)")
    for axis in axes:
        axis.grid(True, color="0.85")
        axis.axvline(3.5, color="0.5", linestyle=":")
    fig.text(0.99, 0.01, stamp(revision), ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(fig)


# ---------------------------------------------------------------- main
def sweep(folder, grid):
    rppd, caps = passive_values(folder)
    rows = opamp_points(folder, caps["unit"][0], design_lpf2_c2())
    laws = relation(rows)
    print("Op-amp against bias, extracted cell at tt, each stage's load at maximum gain")
    for stage in model.STAGES:
        for row in rows[stage]:
            print(f"  {stage:<5} {row['ibias'] * 1e6:5.1f} uA  A0 {20 * math.log10(row['a0']):6.2f} dB"
                  f"  GBW {row['gbw'] * 1e-6:7.2f} MHz  fnd {row['fnd'] * 1e-6:9.4g} MHz"
                  f"  vn {row['vn'] * 1e9:6.3f} nV/rtHz  b3 {row['b3']:.4g} 1/V^2  slope {row['slope']:.3f}")
        for name in PARAMETERS:
            unit, scale = UNITS[name]
            reference, exponent, residual = laws[stage][name]
            print(f"  {stage:<5} {name} = {reference * scale:.4g} {unit} (I / 10 uA)^{exponent:.3f},"
                  f" rms log residual {residual:.4f}")

    currents = sfdr.split(TOTAL, STAGE_BIAS)
    amps = stage_amps(laws, currents)
    print(f"Stage bias, {TOTAL * 1e6:g} uA in all: "
          + ", ".join(f"{stage.upper()} {value * 1e6:g} uA" for stage, value in currents.items()))

    results = []
    print(f"  {'G1 dB':>5} {'IIP3 dBV':>9} {'floor dBV':>9} {'nV/rtHz':>8} {'noise dBV':>9} {'SFDR dB':>8}")
    for g1_db in grid:
        result = sweep_point(folder, g1_db, rppd, caps, amps)
        results.append(result)
        figure = f"{result['sfdr']:8.2f}" if result["sfdr"] is not None else "    none"
        print(f"  {g1_db:5.1f} {result['iip3']:9.2f} {result['floor']:9.2f} {result['spot'] * 1e9:8.2f}"
              f" {result['noise']:9.2f} {figure}", flush=True)
        if result["error"]:
            print(f"    G1 = {g1_db:g} dB: {result['error']}")
    return rows, laws, currents, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", default=os.path.join(ROOT, "build", "sfdr"))
    parser.add_argument("--g1", type=float, nargs="*", help="G1 points in dB (default the allocation's grid)")
    parser.add_argument("--no-docs", action="store_true", help="print only, writing neither figure nor table")
    args = parser.parse_args(argv)
    grid = [float(value) for value in (args.g1 if args.g1 else allocate.G1_GRID)]
    folder = os.path.abspath(args.run_dir)

    try:
        revision = curves.commit(ROOT)
        prepare(folder)
        rows, laws, currents, results = sweep(folder, grid)
        top, value = sfdr.best(grid, [result["sfdr"] for result in results])
    except (MeasureError, ValueError, OSError) as error:
        print(f"sfdr: error: {error}", file=sys.stderr)
        return 1
    finally:
        if os.path.isdir(folder):
            print(f"cpu_seconds = {ngspice.record_cpu(folder):.1f}")

    print(f"Largest SFDR {value:.2f} dB at G1 = {top:g} dB")
    chosen = [result for result in results if result["g1"] == 3.5 and result["sfdr"] is not None]
    if chosen:
        print(f"At the allocation's G1 = 3.5 dB: SFDR {chosen[0]['sfdr']:.2f} dB,"
              f" {value - chosen[0]['sfdr']:.2f} dB under the sweep's largest")
    if not args.no_docs:
        write_table(TABLE, revision, rows, laws, currents, results)
        draw(PNG, revision, results)
        print(f"Wrote {os.path.relpath(TABLE, ROOT)} and {os.path.relpath(PNG, ROOT)}")
    failed = [result["g1"] for result in results if result["sfdr"] is None]
    if failed:
        print(f"sfdr: error: no figure at G1 = {', '.join(f'{g1:g}' for g1 in failed)} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
