# ----------------------------------------------------------------------------
# model.py : Verilog-A chain model against the transistor chain
# ----------------------------------------------------------------------------
"""Fit the chain model from block runs and compare it with the transistors.

The transistor chain runs first, since its tuning search gives the code at
which the capacitor units are measured. The block decks then measure rppd,
the capacitor units, the tap trees and each stage's op-amp at its own bias
with its stage's load at each gain, and the model deck runs at the same
codes with those values.
"""

import math
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import network  # noqa: E402
from sunlath import measure, model, ngspice  # noqa: E402
from sunlath.measure import MeasureError  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "sunlath_opamp.osdi")
VALUES = os.path.join(ROOT, "spice", "values.spice")
BAND = (100e3, 2e6)
GAINS = {"min": (0, 0), "max": (7, 10)}
PGA_TOP = {"pga1": 7, "pga2": 10}
SERVO_BARS = 20

# ---------------------------------------------------------------- block runs
BIAS = {"lpf1": "ib1", "pga1": "ib2", "lpf2": "ib3", "pga2": "ib4", "servo": "ib5"}
RPPD_BARS = {"w1": (5e-6, 100e-6), "w05": (50e-6, 1000e-6)}
BODY_BARS = {"w1": 100e-6, "w05": 1000e-6}
TONE_HZ = 500e3
TONE_PERIODS = 2
TONE_LEVELS = 3
CLOSED_RIN = 2e3
CLOSED_RFB = 20e3
UNIT_HZ = 1e6
MIN_POLE_RATIO = 5.0            # open-loop pole over the record's first point
NO_POLE = 1e12                  # Hz, a non-dominant pole the record does not show

def pga_split(stage, code):
    """Length names of a PGA string from the input to the tap, and from the tap on."""
    top = PGA_TOP[stage]
    tap = min(code, top)
    names = [f"{stage}_s{k}_l" for k in range(top + 2)]
    return names[:top - tap + 1], names[top - tap + 1:]


def stage_load(stage, side, node, gain, lpf2_c2_units, unit_f=None, ref="ref"):
    """Each stage's load on one op-amp output at a gain, to the reference node ref.

    Every output carries its stage's feedback path and the next stage's
    input at the gain codes, with the kit's devices at the drawn sizes. With
    unit_f, the capacitor units are one linear capacitor of that unit value,
    so that the tone runs see the op-amp's distortion alone.
    """
    tag = f"{stage}_{gain}_{side}"
    g1, g2 = GAINS[gain]
    wide = "sub! rppd w=1u l={{{}}} m=1 b=0"
    narrow = "sub! rppd w=0.5u l={{{}}} m=1 b=0"

    def units(count):
        if unit_f is not None:
            return [f"clc_{tag} {node} {ref} {count * unit_f:.6g}"]
        return [f"xlc{k}_{tag} {node} {ref} t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank"
                for k in range(count)]

    lines = []
    if stage == "lpf1":
        lines.append(f"xlr2_{tag} {node} {ref} {wide.format('lpf1_r2_l')}")
        lines.append(f"xlrn_{tag} {node} {ref} {wide.format('+'.join(pga_split('pga1', g1)[0]))}")
        lines += units(network.LPF1_C2_UNITS)
    elif stage == "pga1":
        lines.append(f"xlrf_{tag} {node} {ref} {wide.format('+'.join(pga_split('pga1', g1)[1]))}")
        lines.append(f"xlrn_{tag} {node} {ref} {wide.format('lpf2_r1_l')}")
        lines.append(f"xlcl_{tag} {node} {ref} cap_cmim w=16u l=16u m=1")
    elif stage == "lpf2":
        lines.append(f"xlr2_{tag} {node} {ref} {wide.format('lpf2_r2_l')}")
        lines.append(f"xlrn_{tag} {node} {ref} {wide.format('+'.join(pga_split('pga2', g2)[0]))}")
        lines += units(lpf2_c2_units)
    elif stage == "pga2":
        lines.append(f"xlrf_{tag} {node} {ref} {wide.format('+'.join(pga_split('pga2', g2)[1]))}")
        lines.append(f"xlrs_{tag} {node} {ref} {narrow.format(f'{SERVO_BARS}*servo_rs_l_n')}")
        lines.append(f"xlcl_{tag} {node} {ref} cap_cmim w=16u l=16u m=1")
        lines.append(f"clad_{tag} {node} 0 1p")
    else:
        lines.append(f"xlri_{tag} {node} {ref} {narrow.format('servo_rinj_l_n')}")
        lines += units(network.SERVO_C_UNITS)
    return lines


def open_loop_amplifier(s, controls, incm, ref):
    """An op-amp open at AC and closed at DC, its inputs at incm (V), driven from ref.

    controls are the op-amp's vcm, ibias, en and enb nodes. The second input
    source stays at zero but for the input capacitance run, which drives the
    two inputs in antiphase.
    """
    return [
        f"xol_{s} olp_{s} oln_{s} oop_{s} oon_{s} {controls} vdd 0 opamp",
        f"bfp_{s} fbp_{s} 0 v={incm:.6f}-0.5*(v(oop_{s})-v(oon_{s}))",
        f"bfn_{s} fbn_{s} 0 v={incm:.6f}+0.5*(v(oop_{s})-v(oon_{s}))",
        f"lfp_{s} fbp_{s} olp_{s} 1e9",
        f"lfn_{s} fbn_{s} oln_{s} 1e9",
        f"cxp_{s} olp_{s} sig_{s} 1",
        f"cxn_{s} oln_{s} sgn_{s} 1",
        f"vsig_{s} sig_{s} {ref} dc 0 ac 1",
        f"vsgn_{s} sgn_{s} {ref} dc 0 ac 0",
    ]


def tone_amplifier(s, controls):
    """An op-amp as an inverting amplifier of gain CLOSED_RFB / CLOSED_RIN from tonep and tonen."""
    return [
        f"xcl_{s} clp_{s} cln_{s} cop_{s} con_{s} {controls} vdd 0 opamp",
        f"rcip_{s} tonep cln_{s} {CLOSED_RIN:g}",
        f"rcfp_{s} cop_{s} cln_{s} {CLOSED_RFB:g}",
        f"rcin_{s} tonen clp_{s} {CLOSED_RIN:g}",
        f"rcfn_{s} con_{s} clp_{s} {CLOSED_RFB:g}",
    ]


def fixture(stage, kind, gain, lpf2_c2_units, unit_f=None, levels=None):
    """One stage's op-amp at its own bias, open loop or as an inverting amplifier.

    The open-loop op-amp's inputs sit at the input common mode that the
    chain gives them, and its loads return to the chain's output common mode,
    so that they draw no more DC current than in the chain.
    """
    s = stage if stage == "servo" or kind == "tone" else f"{stage}_{gain}"
    bias = BIAS[stage]
    ref = "ref"
    if kind == "open":
        incm, outcm = levels[stage]
        ref = f"ref_{s}"
        lines = [f"* {stage} at {gain} gain: open loop, differential DC feedback only",
                 f"vref_{s} {ref} 0 {outcm:.6f}"]
        lines += open_loop_amplifier(s, f"vcm_{gain} {bias}_{gain} en_{gain} enb_{gain}", incm, ref)
        outputs = (f"oop_{s}", f"oon_{s}")
    else:
        lines = [f"* {stage}: inverting amplifier for the tone levels, load at {gain} gain"]
        lines += tone_amplifier(s, f"vcm_{gain} {bias}_{gain} en_{gain} enb_{gain}")
        outputs = (f"cop_{s}", f"con_{s}")
    for side, node in zip(("p", "n"), outputs):
        lines += stage_load(stage, side, node, gain, lpf2_c2_units, unit_f if kind == "tone" else None, ref)
    return lines


def tap_fixture(stage, gain, common_mode):
    """A PGA's tap tree at a gain code, every string node driven on its own source.

    With every node at the same AC level, each source's current is that
    node's capacitance to AC ground, the tree output held as the op-amp's
    virtual ground holds it. The tree sits at common_mode (V), its op-amp's
    input common mode in the chain.
    """
    top = PGA_TOP[stage]
    code = GAINS[gain][0 if stage == "pga1" else 1]
    t = f"{stage}_{gain}"
    lines = [f"* {stage} tap tree at code {code}"]
    for bit in range(4):
        level = (code >> bit) & 1
        lines.append(f"vts{bit}_{t} ts{bit}_{t} 0 {{vdd*{level}}}")
        lines.append(f"vtsb{bit}_{t} tsb{bit}_{t} 0 {{vdd*{1 - level}}}")
    for node in range(top + 1):
        lines.append(f"vtap{node}_{t} ta{node}_{t} 0 dc {common_mode:.6f} ac 1")
    lines.append(f"vtbs_{t} tbs_{t} 0 dc {common_mode:.6f}")
    lines.append(f"vtout_{t} tout_{t} 0 dc {common_mode:.6f}")
    inputs = " ".join(f"ta{min(k, top)}_{t}" for k in range(16))
    others = " ".join(f"tbs_{t}" for _ in range(16))
    lines.append(f"xtap_{t} {inputs}")
    lines.append(f"+ {others} tout_{t} tout_{t}")
    lines.append(f"+ ts0_{t} ts1_{t} ts2_{t} ts3_{t} tsb0_{t} tsb1_{t} tsb2_{t} tsb3_{t} vdd 0 tapsel")
    return lines


def path_fixture(stage, gain, common_mode):
    """A PGA's tap tree at a gain code, its output 1 mV above the taps and driven in AC.

    The DC current gives the selected path's resistance and the AC current
    the output's own capacitance, every tap held at common_mode (V).
    """
    top = PGA_TOP[stage]
    code = GAINS[gain][0 if stage == "pga1" else 1]
    t = f"{stage}_{gain}"
    lines = [f"* {stage} tap tree path at code {code}"]
    for bit in range(4):
        level = (code >> bit) & 1
        lines.append(f"vps{bit}_{t} ps{bit}_{t} 0 {{vdd*{level}}}")
        lines.append(f"vpsb{bit}_{t} psb{bit}_{t} 0 {{vdd*{1 - level}}}")
    lines.append(f"vptaps_{t} ptaps_{t} 0 dc {common_mode:.6f}")
    lines.append(f"vpout_{t} pout_{t} 0 dc {common_mode + 1e-3:.6f} ac 1")
    lines.append(f"vpoutn_{t} poutn_{t} 0 dc {common_mode:.6f}")
    taps = " ".join(f"ptaps_{t}" for _ in range(32))
    lines.append(f"xpath_{t} {taps} pout_{t} poutn_{t}")
    lines.append(f"+ ps0_{t} ps1_{t} ps2_{t} ps3_{t} psb0_{t} psb1_{t} psb2_{t} psb3_{t} vdd 0 tapsel")
    return lines


def tap_control():
    lines = [".control", "op"]
    for stage in PGA_TOP:
        for gain in GAINS:
            name = f"path_{stage}_{gain}"
            lines.append(f"let {name} = 1e-3 / -i(vpout_{stage}_{gain})")
            lines.append(f'echo "block_{name} = $&{name}"')
    lines += ["destroy all", "ac lin 1 1meg 1meg"]
    for stage in PGA_TOP:
        for gain in GAINS:
            for node in range(PGA_TOP[stage] + 1):
                name = f"tap_{stage}_{gain}_{node}"
                lines.append(f"let {name} = -imag(i(vtap{node}_{stage}_{gain}))")
                lines.append(f'echo "block_{name} = $&{name}"')
            name = f"out_{stage}_{gain}"
            lines.append(f"let {name} = -imag(i(vpout_{stage}_{gain}))")
            lines.append(f'echo "block_{name} = $&{name}"')
    lines += ["destroy all", ".endc"]
    return lines


def block_deck(kind, tune_code, lpf2_c2_units, unit_f=None, levels=None):
    """The open-loop deck (passives, gain, noise), the tone deck or the tap tree deck."""
    if kind == "taps":
        parts = [f"* model block runs ({kind}), written by benches/model.py", ngspice.signoff_cells(),
                 "vdd vdd 0 {vdd}"]
        for stage in PGA_TOP:
            for gain in GAINS:
                common_mode = levels[stage][0]
                parts += tap_fixture(stage, gain, common_mode) + path_fixture(stage, gain, common_mode)
        return "\n".join(parts + tap_control() + [".end", ""])
    parts = [f"* model block runs ({kind}), written by benches/model.py", ngspice.signoff_cells(),
             f".param tune_code = {tune_code}",
             ngspice.inline(os.path.join(ROOT, "benches", "model_common.inc"))]
    for stage in model.STAGES:
        gains = ["max"] if kind == "tone" or stage == "servo" else list(GAINS)
        for gain in gains:
            parts += fixture(stage, kind, gain, lpf2_c2_units, unit_f, levels)
    parts += [ngspice.inline(os.path.join(ROOT, "benches", f"model_{kind}.inc")), ".end", ""]
    return "\n".join(parts)


def run_block(folder, kind, tune_code, lpf2_c2_units, unit_f=None, levels=None):
    """Run a block deck from its own first operating point's seeds."""
    deck = block_deck(kind, tune_code, lpf2_c2_units, unit_f, levels)
    text, _ = ngspice.seeded(folder, deck, name=f"{kind}_op")
    return ngspice.run(folder, kind, text)


def block_values(log):
    values = {}
    for name, value in ngspice.figures(log):
        if name.startswith("block_"):
            values[name[len("block_"):]] = float(value)
    needed = (["r_w1_short", "r_w1_long", "r_w05_short", "r_w05_long", "body_w1", "body_w05"]
              + [f"{part}_{plate}" for part in ("unit", "lead") for plate in ("tb", "top", "bot")]
              + [f"vn_{stage}" for stage in model.STAGES]
              + [f"cin_{stage}_{gain}" for stage in model.STAGES[:-1] for gain in GAINS] + ["cin_servo"]
              + [f"tap_{stage}_{gain}_{node}" for stage in PGA_TOP for gain in GAINS
                 for node in range(PGA_TOP[stage] + 1)]
              + [f"{part}_{stage}_{gain}" for part in ("path", "out") for stage in PGA_TOP for gain in GAINS])
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"open.log and taps.log have no {', '.join(missing)}")
    return values


def passives(values):
    """rppd lines and body capacitance per metre of both widths, and the capacitor units."""
    rppd = {}
    for width, (short, long) in RPPD_BARS.items():
        per_metre, end = model.rppd_line(short, values[f"r_{width}_short"], long, values[f"r_{width}_long"])
        body = model.capacitance(values[f"body_{width}"], UNIT_HZ) / BODY_BARS[width]
        rppd[width] = (per_metre, end, body)
    caps = {}
    for part in ("unit", "lead"):
        between = model.capacitance(values[f"{part}_tb"], UNIT_HZ)
        top = model.capacitance(values[f"{part}_top"], UNIT_HZ) - between
        bot = model.capacitance(values[f"{part}_bot"], UNIT_HZ) - between
        # a plate with no capacitance of its own reads a small negative rest
        caps[part] = (between, max(top, 0.0), max(bot, 0.0))
    for stage in PGA_TOP:
        for gain in GAINS:
            caps[stage, gain] = [model.capacitance(values[f"tap_{stage}_{gain}_{node}"], UNIT_HZ)
                                 for node in range(PGA_TOP[stage] + 1)]
            path = values[f"path_{stage}_{gain}"]
            if not 0 < path < 1e6:
                raise MeasureError(f"{stage}'s tap tree path reads {path:g} ohm at {gain} gain")
            caps["path", stage, gain] = (path, model.capacitance(values[f"out_{stage}_{gain}"], UNIT_HZ))
    return rppd, caps


def opamps(folder, values):
    """A0, GBW, noise, b3 and the slope of each stage's op-amp, for each gain's loads.

    The noise and the third-order term are measured with the loads of
    maximum gain and serve both gains.
    """
    columns = {(stage, gain): f"a_{stage}" if stage == "servo" else f"a_{stage}_{gain}"
               for stage in model.STAGES for gain in GAINS}
    names = sorted(set(columns.values()))
    open_loop = measure.read_wrdata(os.path.join(folder, "model_open_loop.txt"),
                                    ["frequency"] + names + ["p" + name[1:] for name in names])
    tones = [measure.read_wrdata(os.path.join(folder, f"model_tone_{level}.txt"),
                                 ["time"] + [f"d_{stage}" for stage in model.STAGES])
             for level in range(TONE_LEVELS)]
    beta = CLOSED_RIN / (CLOSED_RIN + CLOSED_RFB)
    result = {gain: {} for gain in GAINS}
    for stage in model.STAGES:
        for gain in GAINS:
            column = columns[stage, gain]
            a0, gbw, second, ratio = model.pole_pair(open_loop["frequency"], open_loop[column],
                                                     open_loop["p" + column[1:]], BAND[1])
            if ratio < MIN_POLE_RATIO:
                raise MeasureError(f"{stage}'s open-loop pole lies {ratio:.2f} times above the record's start")
            result[gain][stage] = {"a0": a0, "gbw": gbw, "fnd": min(second, NO_POLE),
                                   "vn": values[f"vn_{stage}"],
                                   "cin": model.capacitance(values["cin" + column[1:]], UNIT_HZ)}
        levels, thirds = [], []
        for record in tones:
            first, third = model.harmonics(record["time"], record[f"d_{stage}"], TONE_HZ, TONE_PERIODS)
            levels.append(first)
            thirds.append(third)
        amp = result["max"][stage]
        try:
            b3, slope = model.third_order(levels, thirds, beta, amp["a0"], amp["gbw"], TONE_HZ)
        except MeasureError as error:
            raise MeasureError(f"{stage}'s op-amp: {error}") from None
        for gain in GAINS:
            result[gain][stage].update(b3=b3, slope=slope)
    return result


# ---------------------------------------------------------------- model deck
def bar(rppd, lengths, names):
    """Resistance and body capacitance of rppd bars in series, by length name."""
    total_r = total_c = 0.0
    for name in names:
        per_metre, end, body = rppd["w05" if name.endswith("_n") else "w1"]
        length = model.length(lengths, name)
        total_r += per_metre * length + end
        total_c += body * length
    return total_r, total_c


def amp_params(amp):
    return (f"a0={amp['a0']:.6g} gbw={amp['gbw']:.6g} fnd={amp['fnd']:.6g}"
            f" vn={amp['vn']:.6g} b3={amp['b3']:.6g} cin={amp['cin']:.6g}")


def chain_lines(tag, rppd, caps, lengths, amps, units):
    """One model chain at the gain codes of tag, nodes suffixed with tag."""
    g1, g2 = GAINS[tag]
    unit, unit_top, unit_bot = caps["unit"]
    lead, lead_top, lead_bot = caps["lead"]

    def r(*names):
        value, body = bar(rppd, lengths, names)
        return value, body

    def mfb(stage, c1_units, c2_units):
        (r1, cr1), (r2, cr2), (r3, cr3) = (r(f"{stage}_r{k}_l") for k in (1, 2, 3))
        return (f"r1={r1:.6g} r2={r2:.6g} r3={r3:.6g} cr1={cr1:.6g} cr2={cr2:.6g} cr3={cr3:.6g}"
                f" c1={c1_units * unit:.6g} c1g={c1_units * (unit_top + unit_bot) / 2:.6g}"
                f" c2={c2_units * unit:.6g} c2t={c2_units * unit_top:.6g} c2b={c2_units * unit_bot:.6g}")

    def pga(stage, code, inputs, outputs):
        """The string of bars per side, each tap node's tree capacitance, the lead and the op-amp."""
        top = PGA_TOP[stage]
        tap = min(code, top)
        name = f"{stage}_{tag}"
        lines = [f"* {stage} at code {code}: string, tap tree path and capacitance, lead to the op-amp input"]
        for side, (start, end) in enumerate(((inputs[0], outputs[1]), (inputs[1], outputs[0]))):
            half = "pn"[side]
            nodes = [start] + [f"{half}a{top - k}_{name}" for k in range(top + 1)] + [end]
            for k in range(top + 2):
                value, body = r(f"{stage}_s{k}_l")
                lines.append(f"xs{k}{half}_{name} {nodes[k]} {nodes[k + 1]} rppd_bar r={value:.6g} cb={body:.6g}")
            for node in range(top + 1):
                lines.append(f"ct{node}{half}_{name} {half}a{node}_{name} 0 {caps[stage, tag][node]:.6g}")
            path, output = caps["path", stage, tag]
            lines.append(f"rtree{half}_{name} {half}a{tap}_{name} {half}in_{name} {path:.6g}")
            lines.append(f"ctree{half}_{name} {half}in_{name} 0 {output:.6g}")
            lines.append(f"cl{half}_{name} {end} {half}in_{name} {lead:.6g}")
            lines.append(f"clt{half}_{name} {end} 0 {lead_top:.6g}")
            lines.append(f"clb{half}_{name} {half}in_{name} 0 {lead_bot:.6g}")
        lines.append(f"namp_{name} pin_{name} nin_{name} {outputs[0]} {outputs[1]} sunlath_amp"
                     f" {amp_params(amps[tag][stage])}")
        return lines

    rs, crs = r("servo_rs_l_n")
    rinj, crinj = r("servo_rinj_l_n")
    servo_c = network.SERVO_C_UNITS
    t = tag
    return [
        f"* model chain at g1 = {g1}, g2 = {g2}",
        f"rsp_{t} sp inp_{t} 250",
        f"rsn_{t} sn inn_{t} 250",
        f"xlpf1_{t} inp_{t} inn_{t} o1p_{t} o1n_{t} xp_{t} xn_{t} mfb_model"
        f" {mfb('lpf1', *units['lpf1'])} {amp_params(amps[tag]['lpf1'])}",
        *pga("pga1", g1, (f"o1p_{t}", f"o1n_{t}"), (f"o2p_{t}", f"o2n_{t}")),
        f"xlpf2_{t} o2p_{t} o2n_{t} o3p_{t} o3n_{t} x2p_{t} x2n_{t} mfb_model"
        f" {mfb('lpf2', *units['lpf2'])} {amp_params(amps[tag]['lpf2'])}",
        *pga("pga2", g2, (f"o3p_{t}", f"o3n_{t}"), (f"outp_{t}", f"outn_{t}")),
        f"xservo_{t} outp_{t} outn_{t} xp_{t} xn_{t} servo_model"
        f" rs={rs:.6g} crs={crs:.6g} ci={servo_c * unit:.6g} cit={servo_c * unit_top:.6g}"
        f" cib={servo_c * unit_bot:.6g} rinj={rinj:.6g} crinj={crinj:.6g} {amp_params(amps[tag]['servo'])}",
        f"clp_{t} outp_{t} 0 1p",
        f"cln_{t} outn_{t} 0 1p",
    ]


def model_deck(rppd, caps, lengths, amps, units):
    lines = ["* chain model at minimum and maximum gain, written by benches/model.py",
             ".control", "pre_osdi sunlath_opamp.osdi", ".endc",
             ngspice.inline(os.path.join(ROOT, "model", "chain.spice")),
             f".temp {os.environ.get('SIGNOFF_TEMP', '27')}",
             "vcms cms 0 0.6",
             "vinp sp cms dc 0 ac 0.5",
             "vinn sn cms dc 0 ac 0.5 180"]
    for tag in GAINS:
        lines += chain_lines(tag, rppd, caps, lengths, amps, units)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac dec 50 100k 2meg",
              "let model_min = db(v(outp_min) - v(outn_min)) - db(v(sp) - v(sn))",
              "let model_max = db(v(outp_max) - v(outn_max)) - db(v(sp) - v(sn))",
              "wrdata model_ac.txt model_min model_max", ".endc", ".end", ""]
    return "\n".join(lines)


def link_osdi(folder):
    """The compiled op-amp in the run folder under a lower-case name, as ngspice reads it."""
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI} is missing, run make model")
    target = os.path.join(folder, "sunlath_opamp.osdi")
    if os.path.lexists(target):
        os.remove(target)
    os.symlink(OSDI, target)


# ---------------------------------------------------------------- bench
def bench(folder):
    lengths, g1_db = model.read_lengths(VALUES)
    design = network.network(g1_db)
    units = {"lpf1": (network.LPF1_C1_UNITS, network.LPF1_C2_UNITS),
             "lpf2": (design["lpf2_c1_units"], design["lpf2_c2_units"])}
    link_osdi(folder)

    # transistor chain at the best tuning code
    chain = "\n".join(["* model comparison, transistor chain, written by benches/model.py",
                       ngspice.signoff_cells(),
                       ngspice.inline(os.path.join(ROOT, "benches", "model_chain.sp")), ""])
    log = ngspice.run_seeded(folder, "chain", chain)
    codes = [value for figure, value in ngspice.figures(log) if figure == "tune_code"]
    if len(codes) != 1:
        raise MeasureError("the search printed no single tune_code, see chain.log")
    tune_code = int(float(codes[0]))
    if not 0 <= tune_code <= 31:
        raise MeasureError(f"tune_code {tune_code} is outside 0 to 31")
    print(f"tune_code = {tune_code}")

    # block runs at that code
    levels = model.common_modes(ngspice.node_values(os.path.join(folder, "first_op.txt")))
    for stage, (incm, outcm) in levels.items():
        print(f"incm_mv_{stage} = {incm * 1e3:.2f}")
        print(f"outcm_mv_{stage} = {outcm * 1e3:.2f}")
    logs = [run_block(folder, kind, tune_code, units["lpf2"][1], levels=levels) for kind in ("open", "taps")]
    values = block_values("\n".join(logs))
    rppd, caps = passives(values)
    run_block(folder, "tone", tune_code, units["lpf2"][1], caps["unit"][0])
    amps = opamps(folder, values)
    for width, (per_metre, end, body) in rppd.items():
        print(f"rppd_{width}_ohm_per_um = {per_metre * 1e-6:.4f}")
        print(f"rppd_{width}_end_ohm = {end:.3f}")
        print(f"rppd_{width}_body_ff_per_um = {body * 1e9:.5f}")
    print(f"unit_pf = {caps['unit'][0] * 1e12:.5f}")
    print(f"unit_top_ff = {caps['unit'][1] * 1e15:.3f}")
    print(f"unit_bot_ff = {caps['unit'][2] * 1e15:.3f}")
    print(f"lead_pf = {caps['lead'][0] * 1e12:.5f}")
    for stage in model.STAGES:
        for gain in GAINS:
            amp = amps[gain][stage]
            print(f"a0_db_{stage}_{gain} = {20 * math.log10(amp['a0']):.3f}")
            print(f"gbw_mhz_{stage}_{gain} = {amp['gbw'] * 1e-6:.3f}")
            print(f"fnd_mhz_{stage}_{gain} = {amp['fnd'] * 1e-6:.5g}")
            print(f"cin_pf_{stage}_{gain} = {amp['cin'] * 1e12:.4f}")
        print(f"vn_nv_{stage} = {amp['vn'] * 1e9:.3f}")
        print(f"b3_per_v2_{stage} = {amp['b3']:.5g}")
        print(f"hd3_slope_{stage} = {amp['slope']:.3f}")

    # model at the same codes
    ngspice.run(folder, "model", model_deck(rppd, caps, lengths, amps, units))
    response = measure.read_wrdata(os.path.join(folder, "model_ac.txt"),
                                   ["frequency", "model_min", "model_max"])
    for tag in GAINS:
        transistors = measure.read_wrdata(os.path.join(folder, f"chain_{tag}.txt"), ["frequency", "gain_db"])
        error = model.mag_error(transistors["frequency"], transistors["gain_db"],
                                response["frequency"], response[f"model_{tag}"], *BAND)
        print(f"mag_err_db = {error:.4f}")
        print(f"mag_err_{tag}_db = {error:.4f}")


def main(argv):
    if len(argv) != 1:
        print("usage: model.py", file=sys.stderr)
        return 2
    return ngspice.bench_main("model", bench)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
