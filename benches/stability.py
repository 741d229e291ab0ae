# ----------------------------------------------------------------------------
# stability.py : loop gains of every op-amp and of the servo
# ----------------------------------------------------------------------------
"""Command testbench: Middlebrook injection at each loop, broken in place.

Copies of the stage netlists get a zero-volt source in series and a current
source at each break, idle (AC 0) until their loop is measured. Each loop is
run with differential and with common-mode injection. The deck is the chain
front end of the other AC testbenches with the best tuning code.
"""

import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import cells, measure, ngspice  # noqa: E402

STAGES = ("lpf1", "pga1", "lpf2", "pga2", "servo")
# The op-amp loops start above the servo's narrow corner, where the servo's own
# loop no longer adds to theirs. The servo's op-amp, an integrator, is already
# near -90 deg at 100 kHz, so it and the servo loop are swept from 10 Hz.
AMP_SWEEP = "ac dec 20 100k 1g"
SERVO_SWEEP = "ac dec 20 10 1g"

# the op-amp's CMFB sense node, fed from its outputs
SENSE_NODE = "vcms"

# op-amp loops: break between the op-amp outputs and the stage's network;
# the servo's own loop: break between its integrator and the injection bars
AMP_BREAK = "xamp"
SERVO_BREAK = ("xrip", "xrin")

# codes: (name, tune, g1, g2, wide)
MIN_GAIN, MAX_GAIN = (0, 0), (7, 10)
CONFIGS = [
    ("best tune, minimum gain", "best", *MIN_GAIN, 0),
    ("best tune, maximum gain", "best", *MAX_GAIN, 0),
    ("tune 0, minimum gain", 0, *MIN_GAIN, 0),
    ("tune 31, minimum gain", 31, *MIN_GAIN, 0),
    ("tune 0, maximum gain", 0, *MAX_GAIN, 0),
    ("tune 31, maximum gain", 31, *MAX_GAIN, 0),
]
FILTER_LOOPS = ("lpf1", "lpf2", "servo")
SERVO_CONFIGS = [("servo narrow, maximum gain", 0), ("servo wide, maximum gain", 1)]


# ---------------------------------------------------------------- probes
def probe_stage(text, stage):
    """The stage netlist with idle probes at its op-amp outputs (and the servo loop)."""
    out = []
    found = 0
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == AMP_BREAK:
            a_p, a_n = tokens[3], tokens[4]
            tokens[3], tokens[4] = "brk_ap", "brk_an"
            tokens[-1:-1] = [a_p, a_n]
            out.append(" ".join(tokens))
            out += [f"vprb_ap brk_ap {a_p} dc 0 ac 0", f"vprb_an brk_an {a_n} dc 0 ac 0",
                    f"iprb_ap 0 {a_p} dc 0 ac 0", f"iprb_an 0 {a_n} dc 0 ac 0"]
            found += 1
        elif stage == "servo" and tokens and tokens[0] in SERVO_BREAK:
            side = "p" if tokens[0] == SERVO_BREAK[0] else "n"
            driver = tokens[1]
            tokens[1] = f"brk_g{side}"
            out.append(" ".join(tokens))
            out += [f"vprb_g{side} {driver} brk_g{side} dc 0 ac 0",
                    f"iprb_g{side} 0 brk_g{side} dc 0 ac 0"]
            found += 1
        else:
            out.append(line)
    expected = 3 if stage == "servo" else 1
    if found != expected:
        raise SystemExit(f"stability: {stage} netlist has {found} break points, expected {expected}")
    return "\n".join(out) + "\n"


def probe_opamp(netlist):
    """The op-amp subcircuit with its CMFB sense network on two extra ports.

    The sense network sits on the op-amp's outputs, so a break at the output
    pins leaves the CMFB loop closed. Here the elements that join an output to
    the sense node are moved to ports sensep and sensen, which the stages tie
    to the network side of the break, and the break cuts every loop. The
    network is two resistors and two capacitors (devices); the extracted cell
    also has wiring capacitors between an output and the sense node, which
    move with it.
    """
    out = []
    inside = False
    moved = 0
    wiring = 0
    for line in netlist.splitlines():
        tokens = line.split()
        lowered = [token.lower() for token in tokens]
        if lowered[:2] == [".subckt", "opamp"]:
            inside = True
            line = line.rstrip() + " sensep sensen"
        elif inside and lowered and lowered[0].startswith(".ends"):
            inside = False
        elif inside and len(tokens) > 3 and lowered[0][0] in "xrc":
            nodes = lowered[1:3]
            if SENSE_NODE in nodes and ("outp" in nodes or "outn" in nodes):
                side = 1 if nodes[0] in ("outp", "outn") else 2
                tokens[side] = "sensep" if lowered[side] == "outp" else "sensen"
                line = " ".join(tokens)
                if lowered[0][0] == "c" and len(tokens) == 4:
                    wiring += 1
                else:
                    moved += 1
        out.append(line)
    if moved != 4:
        raise measure.MeasureError(f"op-amp netlist has {moved} devices from an output to {SENSE_NODE} "
                                   f"(and {wiring} wiring capacitors), expected 4")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- control
def set_codes(tune, g1, g2, wide):
    lines = []
    if tune != "best":
        for bit in range(5):
            lines.append(f"alter vt{bit} dc = {(tune >> bit) & 1} * vsup")
    for bit in range(3):
        lines.append(f"alter vg1{bit} dc = {(g1 >> bit) & 1} * vsup")
    for bit in range(4):
        lines.append(f"alter vg2{bit} dc = {(g2 >> bit) & 1} * vsup")
    lines.append(f"alter vwd dc = {wide} * vsup")
    # alter takes no expression, so evaluate first
    done = []
    for line in lines:
        name, value = line.split(" dc = ")
        target = name.split()[1]
        done.append(f"let code_level = {value}")
        done.append(f"alter {target} dc = $&code_level")
    return done


def measure_loop(tag, stage, a_p, a_n, mode):
    """Control lines for one loop and mode; writes tag.txt with T."""
    sweep = SERVO_SWEEP if stage == "servo" else AMP_SWEEP
    phase = "0" if mode == "cm" else "180"
    v_p, v_n = f"v.xdut.x{stage}.vprb_{a_p}", f"v.xdut.x{stage}.vprb_{a_n}"
    i_p, i_n = f"i.xdut.x{stage}.iprb_{a_p}", f"i.xdut.x{stage}.iprb_{a_n}"
    node_p, node_n = f"v(xdut.x{stage}.brk_{a_p})", f"v(xdut.x{stage}.brk_{a_n})"
    if stage == "servo" and a_p == "gp":
        # break after the integrator: its outputs are on, op (p side drives gp)
        node_p, node_n = "v(xdut.xservo.on)", "v(xdut.xservo.op)"
    combine = "+" if mode == "cm" else "-"
    return [
        f"* {tag}",
        "let tv = 0",
        f"alter {v_p} acmag = 1",
        f"alter {v_n} acmag = 1",
        f"alter {v_n} acphase = {phase}",
        sweep,
        f"let tv = -({node_p} {combine} {node_n}) / ({node_p} {combine} {node_n} - 2)",
        "destroy",
        f"alter {v_p} acmag = 0",
        f"alter {v_n} acmag = 0",
        f"alter {i_p} acmag = 1",
        f"alter {i_n} acmag = 1",
        f"alter {i_n} acphase = {phase}",
        sweep,
        f"let iab = i({v_p}) {combine} i({v_n})",
        "let ti = -iab / (2 + iab)",
        "let loop_t = (tv * ti - 1) / (tv + ti + 2)",
        "let t_re = real(loop_t)",
        "let t_im = imag(loop_t)",
        f"wrdata {tag}.txt t_re t_im",
        "destroy",
        f"alter {i_p} acmag = 0",
        f"alter {i_n} acmag = 0",
        f"alter {i_n} acphase = 0",
    ]


def control():
    """Best-code configurations and the servo loop first, the extreme codes last."""
    # the chain's input sources carry the search's AC drive, which would add to every probe
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let vsup = @vdd[dc]",
             "alter vinp acmag = 0", "alter vinn acmag = 0"]
    runs = []

    def amp_loops(number, name, stages):
        nonlocal lines
        for stage in stages:
            for mode in ("dm", "cm"):
                tag = f"loop_{number}_{stage}_{mode}"
                lines += measure_loop(tag, stage, "ap", "an", mode)
                runs.append((tag, f"{stage} {mode}, {name}", f"pm_{mode}_deg"))

    best = [config for config in CONFIGS if config[1] == "best"]
    extreme = [config for config in CONFIGS if config[1] != "best"]
    for number, (name, tune, g1, g2, wide) in enumerate(best):
        lines += set_codes(tune, g1, g2, wide)
        amp_loops(number, name, STAGES)
    for number, (name, wide) in enumerate(SERVO_CONFIGS):
        lines += set_codes("best", *MAX_GAIN, wide)
        tag = f"servo_{number}"
        lines += measure_loop(tag, "servo", "gp", "gn", "dm")
        runs.append((tag, name, "pm_servo_deg"))
    for number, (name, tune, g1, g2, wide) in enumerate(extreme, start=len(best)):
        lines += set_codes(tune, g1, g2, wide)
        amp_loops(number, name, FILTER_LOOPS)
    lines.append(".endc")
    return lines, runs


# ---------------------------------------------------------------- deck
def deck(folder):
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    parts = ["* stability deck, written by benches/stability.py", header, probe_opamp(netlist)]

    # signoff passes the op-amp alone; the other leaf cells come from build/
    parts += cells.missing_leaves(netlist)
    with open(os.path.join(ROOT, "benches", "chain_ac.inc")) as handle:
        front = handle.read()
    for stage in STAGES:
        with open(os.path.join(ROOT, "spice", f"{stage}.spice")) as handle:
            probed = probe_stage(handle.read(), stage)
        path = os.path.join(folder, f"{stage}_probed.spice")
        with open(path, "w") as handle:
            handle.write(probed)
        front = front.replace(f".include $ROOT/spice/{stage}.spice", f".include {path}")
    parts.append(front.replace("$ROOT", ROOT))
    with open(os.path.join(ROOT, "benches", "op_solver.inc")) as handle:
        parts.append(handle.read())
    with open(os.path.join(ROOT, "benches", "tune_search.ctl")) as handle:
        parts.append(handle.read())
    lines, runs = control()
    parts.append("\n".join(lines))
    parts.append(".end\n")
    return "\n".join(parts), runs


def bench(folder):
    text, runs = deck(folder)
    log = ngspice.run_seeded(folder, "stability", text)
    for line in log.splitlines():
        if line.startswith("tune_code"):
            print(line.strip())
    for tag, name, figure in runs:
        data = measure.read_wrdata(os.path.join(folder, f"{tag}.txt"), ["frequency", "t_re", "t_im"])
        margin = measure.phase_margin(data["frequency"], data["t_re"] + 1j * data["t_im"])
        print(f"loop: {name}")
        print(f"{figure} = {margin:.2f}")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            print(f"stability: run by signoff, which sets {name}", file=sys.stderr)
            return 2
    return ngspice.bench_main("stability", bench)


if __name__ == "__main__":
    sys.exit(main())
