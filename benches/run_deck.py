# ----------------------------------------------------------------------------
# run_deck.py : one plain testbench deck under signoff
# ----------------------------------------------------------------------------
"""Run a plain deck on sign-off's header and netlist, as a command bench.

usage: run_deck.py DECK [--seed] [--stdcells] [--post SCRIPT]

--seed starts the deck's operating points from its circuit's first one
(sunlath/ngspice.py) and prints op_fallbacks, the later operating points that
still fell back to gmin stepping.
"""

import argparse
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import ngspice  # noqa: E402
from sunlath.measure import MeasureError  # noqa: E402


def bench(args, folder):
    name = os.path.splitext(os.path.basename(args.deck))[0]
    deck = "\n".join([f"* {name}, written by benches/run_deck.py",
                      ngspice.signoff_cells(args.stdcells),
                      ngspice.inline(os.path.join(ROOT, args.deck)), ""])
    log = ngspice.run_seeded(folder, name, deck) if args.seed else ngspice.run(folder, name, deck)
    results = ngspice.figures(log)
    if not results:
        raise MeasureError(f"{name}.log holds no figure")
    for figure, value in results:
        print(f"{figure} = {value}")

    if args.post:
        ngspice.run_post(args.post)


def main(argv):
    parser = argparse.ArgumentParser(prog="run_deck.py")
    parser.add_argument("deck")
    parser.add_argument("--seed", action="store_true")
    parser.add_argument("--stdcells", action="store_true")
    parser.add_argument("--post")
    args = parser.parse_args(argv[1:])
    return ngspice.bench_main("run_deck", lambda folder: bench(args, folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
