# ----------------------------------------------------------------------------
# macro_bench.py : whole-macro transient testbenches on a tuned core
# ----------------------------------------------------------------------------
"""Run a whole-macro transient bench at the best tuning code of its corner.

The search runs first on the analog core alone (chain_ac.inc, servo_wide
held low), because an AC operating point of the macro would have to settle
the sequencer's flip-flops, which have no defined DC state. The transient
deck then starts from power-down with the code found and maximum gain.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import cells as cells_of  # noqa: E402
from sunlath import measure  # noqa: E402

STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MAX_GAIN_CODES = {"vg10": 1, "vg11": 1, "vg12": 1, "vg20": 0, "vg21": 1, "vg22": 0, "vg23": 1}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

BENCHES = {
    "wakeup": {"deck": "benches/wakeup.sp", "post": None},
    "function": {"deck": "benches/function.sp", "post": "benches/function_post.py"},
}


# ---------------------------------------------------------------- deck text
def inline(path, seen=()):
    """Text of a project file with its $ROOT includes expanded in place."""
    if path in seen:
        raise measure.MeasureError(f"{path} includes itself")
    with open(path) as handle:
        text = handle.read()
    out = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            out.append(inline(os.path.join(ROOT, match.group(1)), seen + (path,)))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out)


def cells():
    """Sign-off's header and netlist, and the cells that the netlist lacks."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    parts = [header, netlist]
    defined = header + netlist
    parts += cells_of.missing_leaves(defined)
    if not re.search(r"^\.subckt\s+sg13g2_buf_4\s", defined, re.MULTILINE | re.IGNORECASE):
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", STDCELLS)
        if not os.path.isfile(kit):
            raise measure.MeasureError(f"{kit} is missing")
        parts.append(f".include {kit}")
    return "\n".join(parts)


def code_control(code):
    """A control block that sets the tuning code and maximum gain."""
    lines = [".control", "let vsup = @vdd[dc]"]
    for bit in range(5):
        lines.append(f"let level = {(code >> bit) & 1} * vsup")
        lines.append(f"alter vt{bit} dc = $&level")
    for source, level in MAX_GAIN_CODES.items():
        lines.append(f"let level = {level} * vsup")
        lines.append(f"alter {source} dc = $&level")
    lines.append(".endc")
    return "\n".join(lines)


# ---------------------------------------------------------------- runs
def run(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log_text = handle.read()
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode}, see {name}.log")
    if re.search(r"^Error", log_text, re.MULTILINE):
        raise measure.MeasureError(f"ngspice reported an error, see {name}.log")
    if "mismatched XSPICE/co-simulator" in log_text:
        raise measure.MeasureError(f"d_cosim did not load the sequencer, see {name}.log")
    return log_text


def link_sequencer(folder):
    """Icarus's sequencer in the run folder, under a name that has no capitals.

    ngspice lowercases a path given in a control line or a model parameter, so
    a project folder with capitals in its name hid build/sequencer.vvp from the
    deck, and d_cosim then ran with no sequencer at all.
    """
    source = os.path.join(ROOT, "build", "sequencer.vvp")
    if not os.path.isfile(source):
        raise measure.MeasureError(f"{source} is missing, run make cosim")
    target = os.path.join(folder, "sequencer.vvp")
    if os.path.lexists(target):
        os.remove(target)
    os.symlink(source, target)


def figures(log_text):
    found = []
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"unparsed figure line: {line.strip()}")
            found.append((match.group(1), match.group(2)))
    return found


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: macro_bench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("macro_bench: run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST",
              file=sys.stderr)
        return 2
    bench = BENCHES[argv[1]]
    netlist = cells()

    # tuning search on the core
    search = "\n".join([
        "* tuning search on the core, written by benches/macro_bench.py",
        netlist,
        inline(os.path.join(ROOT, "benches", "chain_ac.inc")),
        inline(os.path.join(ROOT, "benches", "op_solver.inc")),
        inline(os.path.join(ROOT, "benches", "tune_search.ctl")),
        ".end", ""])
    codes = [value for name, value in figures(run(folder, "search", search)) if name == "tune_code"]
    if len(codes) != 1:
        raise measure.MeasureError("the search printed no single tune_code, see search.log")
    code = int(float(codes[0]))
    if not 0 <= code <= 31:
        raise measure.MeasureError(f"tune_code {code} is outside 0 to 31")
    print(f"tune_code = {code}")

    # transient of the macro
    link_sequencer(folder)
    deck = inline(os.path.join(ROOT, bench["deck"]))
    body = re.sub(r"^\.end\s*$", "", deck, flags=re.MULTILINE)
    transient = "\n".join([
        f"* {argv[1]} transient, written by benches/macro_bench.py",
        netlist, code_control(code), body, ".end", ""])
    results = figures(run(folder, argv[1], transient))
    if not results:
        raise measure.MeasureError(f"the transient printed no figure, see {argv[1]}.log")
    for name, value in results:
        print(f"{name} = {value}")

    if bench["post"]:
        post = subprocess.run([sys.executable, os.path.join(ROOT, bench["post"])], cwd=ROOT,
                              capture_output=True, text=True)
        sys.stdout.write(post.stdout)
        sys.stderr.write(post.stderr)
        if post.returncode != 0:
            raise measure.MeasureError(f"{bench['post']} exited with {post.returncode}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as error:
        print(f"macro_bench: {error}", file=sys.stderr)
        sys.exit(1)
