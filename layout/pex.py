# ----------------------------------------------------------------------------
# pex.py : Magic's extraction of the op-amp as the subcircuit the benches call
# ----------------------------------------------------------------------------
# Magic (layout/pex.tcl) writes the flattened cell's devices and every wiring
# capacitor. This keeps Magic's devices, nets and capacitors and makes three
# changes, each for the reason given:
#   1. The subcircuit is headed with the op-amp's ten ports in the schematic's
#      order, and net names are written with '_' for characters ngspice reads
#      otherwise.
#   2. Each rppd body is a net of its own in Magic's output, reached only by
#      capacitors. Its capacitor to the substrate (vss) is dropped, because the
#      kit's rppd model already holds that capacitance at postsim=0 (14.1 fF
#      for a 60 x 2 um bar against Magic's 15.8 fF, 3.7 fF for 38 x 0.5 um
#      against 4.8 fF); its other capacitors go half to each end of its bar.
#      Left as nets tied to ground through a large resistor, the 26 bodies made
#      the noise testbench 2.2 times as long (design notes, Section 4.6).
#   3. A string of rppd bars joined end to end through nets that nothing else
#      touches (the CMFB's 380 um sense resistors, ten bars each) becomes one
#      rppd of the summed length, as LVS merges it. The joints' capacitors go
#      to the string's two ends in proportion to their place along it. The
#      merged bar has two contact heads where the string has twenty: 0.6 % less
#      resistance, the same on both sides.
# The .ext file of the same run names each rppd's body and ends. A port missing
# from Magic's header, a line not read, or a bar without its .ext record is an
# error.
import argparse
import collections
import re
import sys

PORTS = "inp inn outp outn vcm ibias en enb vdd vss".split()
SUBSTRATE = "vss"


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_spice(path):
    lines = []
    for raw in open(path):
        raw = raw.split(" $ ")[0]  # Magic's inline remarks, such as '$ **FLOATING'
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def read_bodies(path):
    """rppd body net -> (end, end), from Magic's 'device rsubckt rppd' records."""
    bodies = {}
    for line in open(path):
        if not line.startswith("device rsubckt rppd "):
            continue
        quoted = re.findall(r'"([^"]*)"', line)
        if len(quoted) != 4 or quoted[0] != SUBSTRATE:
            sys.exit(f"pex.py: {path}: rppd record not read: {line.strip()}")
        bodies[clean(quoted[1])] = (clean(quoted[2]), clean(quoted[3]))
    return bodies


def femtofarads(value, line):
    m = re.fullmatch(r"([0-9.eE+-]+)([fp]?)", value)
    if not m:
        sys.exit(f"pex.py: capacitance not read: {line}")
    return float(m.group(1)) * {"f": 1.0, "p": 1e3, "": 1e15}[m.group(2)]


def length_um(words):
    for w in words:
        m = re.fullmatch(r"l=([0-9.]+)u", w)
        if m:
            return float(m.group(1))
    sys.exit(f"pex.py: no l= in um on: {' '.join(words)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("magic", help="Magic's ext2spice output")
    parser.add_argument("ext", help="the flattened cell's .ext file from the same run")
    parser.add_argument("out")
    args = parser.parse_args()

    lines = read_spice(args.magic)
    head = [l for l in lines if l.lower().startswith(".subckt")]
    if len(head) != 1:
        sys.exit(f"pex.py: {args.magic}: expected one .subckt line, found {len(head)}")
    missing = [p for p in PORTS if p not in head[0].split()[2:]]
    if missing:
        sys.exit(f"pex.py: {args.magic}: ports not labelled in the layout: {' '.join(missing)}")

    devices, caps = [], []
    for line in lines:
        low = line.lower()
        if not line or line.startswith("*") or low.startswith(".subckt") or low.startswith(".end"):
            continue
        words = line.split()
        if words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            devices.append([words[0], [clean(n) for n in nodes[:-1]], nodes[-1], params])
        elif words[0][0] in "Cc" and len(words) == 4:
            caps.append((clean(words[1]), clean(words[2]), femtofarads(words[3], line)))
        else:
            sys.exit(f"pex.py: {args.magic}: line not read: {line}")

    # 2. bodies: each spreads half to each end of its bar
    bodies = read_bodies(args.ext)
    bars = [d for d in devices if d[2] == "rppd"]
    if len(bodies) != len(bars):
        sys.exit(f"pex.py: {len(bars)} rppd in {args.magic} but {len(bodies)} in {args.ext}")
    spread = {b: {a: 0.5, c: 0.5} for b, (a, c) in bodies.items()}
    total_magic = sum(c for _, _, c in caps)
    caps = [(a, b, c) for a, b, c in caps
            if not ((a in bodies and b == SUBSTRATE) or (b in bodies and a == SUBSTRATE))]

    # 3. strings of bars: a joint is a non-port net at the ends of exactly two bars
    touches = collections.Counter()
    for name, nets, model, params in devices:
        for n in (nets if model != "rppd" else nets[:2]):
            touches[n] += 1
        if model == "rppd" and nets[2] != SUBSTRATE:
            sys.exit(f"pex.py: {name}: rppd body terminal on {nets[2]}, not {SUBSTRATE}")
    on_bar_end = collections.Counter(n for d in bars for n in d[1][:2])
    joints = {n for n, k in on_bar_end.items() if k == 2 and touches[n] == 2 and n not in PORTS}
    at_end = collections.defaultdict(list)
    for d in bars:
        for n in d[1][:2]:
            at_end[n].append(d)

    merged, used = [], set()
    for d in bars:
        if id(d) in used or all(n in joints for n in d[1][:2]):  # done, or inside a string
            continue
        string, ends = _walk(d, joints, at_end)
        for s in string:
            used.add(id(s))
        if len(string) == 1:
            merged.append(d)
            continue
        widths = {w for s in string for w in s[3] if w.startswith("w=")}
        if len(widths) != 1:
            sys.exit(f"pex.py: string {[s[0] for s in string]} has widths {widths}")
        total = sum(length_um(s[3]) for s in string)
        params = [w if not w.startswith("l=") else f"l={total:g}u" for w in d[3]]
        merged.append([d[0], [ends[0], ends[-1], SUBSTRATE], "rppd", params])
        for k, joint in enumerate(ends[1:-1], start=1):
            x = k / (len(ends) - 1)
            spread[joint] = {ends[0]: 1 - x, ends[-1]: x}
    if len(used) != len(bars):
        sys.exit("pex.py: a ring of rppd bars with no end")
    devices = [d for d in devices if d[2] != "rppd"] + merged

    def resolve(net):
        if net not in spread:
            return {net: 1.0}
        out = collections.Counter()
        for n, w in spread[net].items():
            for m, v in resolve(n).items():
                out[m] += w * v
        return out

    lumped = collections.Counter()
    for a, b, c in caps:
        for na, wa in resolve(a).items():
            for nb, wb in resolve(b).items():
                if na != nb:
                    lumped[tuple(sorted((na, nb)))] += c * wa * wb

    with open(args.out, "w") as out:
        out.write("* opamp: Magic's extraction of the drawn cell, capacitance only\n")
        out.write(f"* generated by layout/pex.py from {args.magic} and {args.ext}; do not edit\n")
        out.write(".subckt opamp " + " ".join(PORTS) + "\n")
        for name, nets, model, params in devices:
            out.write(" ".join([name] + nets + [model] + params) + "\n")
        for k, ((a, b), c) in enumerate(sorted(lumped.items())):
            out.write(f"C{k} {a} {b} {c:.5f}f\n")
        out.write(".ends opamp\n")
    print(f"pex.py: {len(devices)} devices ({len(bars)} rppd bars as {len(merged)}), "
          f"{len(lumped)} capacitors, {sum(lumped.values()):.1f} fF of Magic's {total_magic:.1f} fF "
          f"(less {len(bodies)} bodies' substrate capacitance and the joints' capacitance to their own ends)")


def _walk(d, joints, at_end):
    """The string of bars through d, and its nets from one end to the other."""
    a, b = d[1][:2]
    start, nxt = (a, b) if b in joints else (b, a)
    string, ends = [d], [start, nxt]
    while nxt in joints:
        d = next(s for s in at_end[nxt] if s is not string[-1])
        string.append(d)
        a, b = d[1][:2]
        nxt = b if a == nxt else a
        ends.append(nxt)
    return string, ends


if __name__ == "__main__":
    main()
