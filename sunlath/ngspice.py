# ----------------------------------------------------------------------------
# ngspice.py : decks, runs and seeds of the command testbenches
# ----------------------------------------------------------------------------
"""ngspice runs of the command testbenches under signoff.

Every operating point of the chain falls back to gmin stepping when it starts
from nothing, and costs about ten times a Newton solve that starts near its
answer. A bench therefore solves its circuit's first operating point as
before, writes every circuit node of it as a nodeset, and starts its own
later operating points (codes, the tuning search, loops) from those. The
seeds are the run's own and are never kept for another run.
"""

import os
import re
import resource
import subprocess
import sys

from sunlath import cells
from sunlath.measure import MeasureError, ngspice_errors

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
VALUE = re.compile(r"^(\S+) = (\S+)$")
ANALYSIS = re.compile(r"^\s*(op|ac|dc|tran|noise|pz|tf|sens)\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
CPU_RECORD = "cpu_seconds.txt"

# the first note of every operating point that plain Newton did not reach;
# the OSDI models' warnings can share its line
FALLBACK = "Starting dynamic gmin stepping"
SEED_LIMIT = 2
SEARCH_END = "tune_code = "


# ---------------------------------------------------------------- deck text
def read_included(path, seen):
    """Text of a file that a deck includes; an include loop or a missing file raises."""
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None


def inline(path, seen=()):
    """Text of a project file with its $ROOT includes expanded in place."""
    text = read_included(path, seen)
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            out.append(inline(os.path.join(ROOT, match.group(1)), seen + (path,)))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out)


def signoff_cells(stdcells=False):
    """Sign-off's header and netlist, and the leaf cells that the netlist lacks."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise MeasureError(f"{name} is not set; the bench is run by signoff")
    parts = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        try:
            with open(os.environ[name]) as handle:
                parts.append(handle.read())
        except OSError as error:
            raise MeasureError(f"can't read {name}: {error}") from None
    defined = "\n".join(parts)
    parts += cells.missing_leaves(defined)
    if stdcells and not re.search(r"^\.subckt\s+sg13g2_buf_4\s", defined, re.MULTILINE | re.IGNORECASE):
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", STDCELLS)
        if not os.path.isfile(kit):
            raise MeasureError(f"{kit} is missing")
        parts.append(f".include {kit}")
    return "\n".join(parts)


def without_end(text):
    return re.sub(r"^\.end\s*$", "", text, flags=re.MULTILINE | re.IGNORECASE)


def circuit_of(deck):
    """The deck without its analyses: control blocks that run one are left out.

    Blocks that only set the simulator up (optran, xtrtol) stay, so the first
    operating point is solved exactly as the bench would solve it.
    """
    out = []
    block = None
    for line in without_end(deck).splitlines():
        keyword = line.strip().lower()
        if block is None:
            if keyword == ".control":
                block = [line]
            else:
                out.append(line)
        else:
            block.append(line)
            if keyword == ".endc":
                if not any(ANALYSIS.match(entry) for entry in block[1:-1]):
                    out += block
                block = None
    if block is not None:
        raise MeasureError("a .control block has no .endc")
    return "\n".join(out)


# ---------------------------------------------------------------- runs
def run(folder, name, text, give_up=None):
    """Write name.sp, run it, and return its log; any error of ngspice raises.

    With give_up, a run that falls back to gmin stepping that many times
    before it prints its tuning code is stopped, and None is returned.
    """
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        # ngspice's notes go to stderr unbuffered, so stdout is line-buffered
        # to keep the search's end in order with them
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
        count = 0
        searching = give_up is not None
        for line in process.stdout:
            log.write(line)
            if searching:
                count += line.count(FALLBACK)
                searching = SEARCH_END not in line
                if count >= give_up:
                    process.kill()
                    process.wait()
                    return None
        returncode = process.wait()
    with open(log_path) as handle:
        log_text = handle.read()
    if returncode != 0:
        raise MeasureError(f"ngspice exited with {returncode}, see {name}.log")
    errors = ngspice_errors(log_text.splitlines())
    if errors:
        number, line = errors[0]
        raise MeasureError(f"{name}.log:{number}: {line.strip()}")
    if "mismatched XSPICE/co-simulator" in log_text:
        raise MeasureError(f"d_cosim did not load the sequencer, see {name}.log")
    return log_text


def run_post(script):
    """Run a post-processor from the project's root and pass its output on."""
    done = subprocess.run([sys.executable, os.path.join(ROOT, script)], cwd=ROOT,
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{script} exited with {done.returncode}")


def figures(log_text):
    """The "name = value" lines of a log; a value that is not a number raises."""
    found = []
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                float(match.group(2))
            except ValueError:
                raise MeasureError(f"unparsed figure line: {line.strip()}") from None
            found.append((match.group(1), match.group(2)))
    return found


def fallbacks(log_text):
    """Operating points in a log that plain Newton did not reach."""
    return log_text.count(FALLBACK)


# ---------------------------------------------------------------- seeds
def node_values(path):
    """Circuit nodes of an operating point that `print all > FILE` wrote.

    Names holding '#' are branch currents and device-internal nodes, which
    take no nodeset.
    """
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()}")
        node, value = match.groups()
        try:
            level = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {value} is not a number") from None
        if level != level or abs(level) > 1e3:
            raise MeasureError(f"{path}:{number}: {node} at {value} V")
        if "#" not in node:
            values[node] = value
    if not values:
        raise MeasureError(f"{path} holds no node voltage")
    return values


def nodesets(values):
    return "\n".join(f".nodeset v({node})={value}" for node, value in values.items())


def logical_lines(text, folder, seen=()):
    """Netlist lines in lower case with their '+' continuations joined.

    .include lines are followed (a relative path from folder, as ngspice
    reads it from the run folder); .lib lines, the kit's models, are not.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise MeasureError(f"unparsed include line: {line}")
            path = os.path.join(folder, words[1].strip("'\""))
            included = read_included(path, seen)
            lines += logical_lines(included, os.path.dirname(path), seen + (path,))
            continue
        line = line.lower()
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def bank_plates(circuit, folder):
    """Each capacitor-bank plate and the node its switch joins it to when on.

    The plates are the capbank subcircuit's nodes plate0 to plate4, and each
    bit's switch joins its plate to the bank's second port, bot. Names are
    ngspice's flattened ones (instance path, then the local net).
    """
    subckts = {}
    top = []
    scope = top
    for line in logical_lines(circuit, folder):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            scope = []
            subckts[words[1]] = (ports, scope)
        elif words[0] == ".ends":
            scope = top
        elif words[0].startswith("x"):
            connections = [word for word in words[1:] if "=" not in word]
            if len(connections) >= 2:
                scope.append((words[0], connections[:-1], connections[-1]))

    plates = {}

    def walk(prefix, instances, flat):
        for name, nodes, model in instances:
            if model not in subckts:
                continue
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise MeasureError(f"{prefix}{name} has {len(nodes)} nodes, {model} has {len(ports)} ports")
            outer = dict(zip(ports, (flat(node) for node in nodes)))
            path = f"{prefix}{name}."
            if model == "capbank":
                for bit in range(5):
                    plates[f"{path}plate{bit}"] = outer["bot"]
            walk(path, body, lambda node, outer=outer, path=path: outer.get(node, path + node))

    walk("", top, lambda node: node)
    return plates


def driven_plates(values, circuit, folder):
    """The seeds with each bank plate at the level its switch drives it to.

    With its bit off a plate floats at a level that leakage sets, about half
    a volt higher at ff_hot, and from there Newton failed when a later
    operating point turned the bit on (design notes, Section 3.14).
    """
    seeds = dict(values)
    for plate, bot in bank_plates(circuit, folder).items():
        if plate not in values:
            continue
        if bot not in values:
            raise MeasureError(f"plate {plate} is driven to {bot}, which has no operating point")
        seeds[plate] = values[bot]
    return seeds


def seeded(folder, deck, name="first_op"):
    """The deck with every node seeded from its circuit's first operating point.

    Returns the seeded deck and whether that first operating point fell back.
    """
    circuit = circuit_of(deck)
    first = "\n".join([f"* {name}: the circuit's first operating point, for its nodesets",
                       circuit, ".control", "op", f"print all > {name}.txt", ".endc", ".end", ""])
    log = run(folder, name, first)
    values = node_values(os.path.join(folder, f"{name}.txt"))
    seeds = nodesets(driven_plates(values, circuit, folder))
    body = without_end(deck).rstrip()
    text = "\n".join([body, f"* nodesets from {name}.sp", seeds, ".end", ""])
    return text, fallbacks(log)


def run_seeded(folder, name, deck):
    """Run the deck from its own seeds, or without them where they fail.

    Where Newton fails from the seeds, each operating point costs two to
    three times its unseeded fallback (at ff_hot, before the plates were
    seeded at their driven level). The tuning search, which every seeded deck
    runs first, visits both ends of the tuning and gain codes, so a run that
    falls back twice there is stopped and run again as written; its seeded
    deck and log are kept beside it. A single fallback is let pass, because
    one operating point of the search at typical fell back on a singular
    matrix at a device's internal node, and the first operating point at
    code 31 falls back at ff_hot in some runs. Later fallbacks, such as the
    servo's range sweep past its limits, are only counted.
    """
    text, first_fell_back = seeded(folder, deck)
    print(f"first operating point: {'gmin stepping' if first_fell_back else 'plain Newton'}")
    log = run(folder, name, text, give_up=SEED_LIMIT)
    if log is None:
        print(f"seeds dropped: the seeded tuning search fell back {SEED_LIMIT} times, see {name}_seeded.log")
        for kind in ("sp", "log"):
            os.replace(os.path.join(folder, f"{name}.{kind}"), os.path.join(folder, f"{name}_seeded.{kind}"))
        log = run(folder, name, deck)
    print(f"op_fallbacks = {fallbacks(log)}")
    return log


# ---------------------------------------------------------------- cpu
def record_cpu(folder):
    """Write the CPU seconds of this process and every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    with open(os.path.join(folder, CPU_RECORD), "w") as handle:
        handle.write(f"cpu_seconds {seconds:.1f}\n")
    return seconds


def bench_main(program, work):
    """Run work(folder) in signoff's run folder; exit status 1 on a failed measure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: run by signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        work(folder)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    finally:
        record_cpu(folder)
    return 0
