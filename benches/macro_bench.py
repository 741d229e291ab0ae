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
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import curves, measure, ngspice  # noqa: E402

MAX_GAIN_CODES = {"vg10": 1, "vg11": 1, "vg12": 1, "vg20": 0, "vg21": 1, "vg22": 0, "vg23": 1}

BENCHES = {
    "wakeup": {"deck": "benches/wakeup.sp", "post": None, "wave": "wakeup_wave.txt"},
    "function": {"deck": "benches/function.sp", "post": "benches/function_post.py", "wave": None},
}


# ---------------------------------------------------------------- deck text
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


def bench(name, folder):
    netlist = ngspice.signoff_cells(stdcells=True)

    # tuning search on the core
    search = "\n".join([
        "* tuning search on the core, written by benches/macro_bench.py",
        netlist,
        ngspice.inline(os.path.join(ROOT, "benches", "chain_ac.inc")),
        ngspice.inline(os.path.join(ROOT, "benches", "op_solver.inc")),
        ngspice.inline(os.path.join(ROOT, "benches", "tune_search.ctl")),
        ".end", ""])
    log = ngspice.run_seeded(folder, "search", search)
    codes = [value for figure, value in ngspice.figures(log) if figure == "tune_code"]
    if len(codes) != 1:
        raise measure.MeasureError("the search printed no single tune_code, see search.log")
    code = int(float(codes[0]))
    if not 0 <= code <= 31:
        raise measure.MeasureError(f"tune_code {code} is outside 0 to 31")
    print(f"tune_code = {code}")

    # transient of the macro
    link_sequencer(folder)
    body = ngspice.without_end(ngspice.inline(os.path.join(ROOT, BENCHES[name]["deck"])))
    transient = "\n".join([
        f"* {name} transient, written by benches/macro_bench.py",
        netlist, code_control(code), body, ".end", ""])
    results = ngspice.figures(ngspice.run(folder, name, transient))
    if not results:
        raise measure.MeasureError(f"the transient printed no figure, see {name}.log")
    for figure, value in results:
        print(f"{figure} = {value}")

    # the datasheet's waveform, thinned
    if BENCHES[name]["wave"]:
        rows = curves.thin_wakeup_wave(os.path.join(folder, BENCHES[name]["wave"]))
        print(f"{BENCHES[name]['wave']}: {rows} rows on a 20 ns grid")

    if BENCHES[name]["post"]:
        ngspice.run_post(BENCHES[name]["post"])


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: macro_bench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    return ngspice.bench_main("macro_bench", lambda folder: bench(argv[1], folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
