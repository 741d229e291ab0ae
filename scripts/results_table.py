# ----------------------------------------------------------------------------
# results_table.py : datasheet results table from signoff values
# ----------------------------------------------------------------------------
import argparse
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import results  # noqa: E402
from sunlath.measure import MeasureError  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from signoff values.csv files.")
    parser.add_argument("values", nargs="+", help="spec/values.csv of a signoff run, with its table.md beside it")
    parser.add_argument("--report", help="the run's report.json, whose spec items give the status")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "sunlath.toml"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    parser.add_argument("--command", required=True, help="the command that made the values")
    parser.add_argument("--commit", required=True, help="the commit that the run was made at")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "results.rst"))
    args = parser.parse_args(argv)

    try:
        rows = results.load_rows(args.config, ROOT)
        config = os.path.splitext(os.path.basename(args.config))[0]
        pending = results.read_pending(args.pending, config)
        table = results.collect(rows, args.values, args.report, pending)
    except MeasureError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(results.render(table, args.command, args.commit))
    print(f"wrote {args.out}: {len(table)} rows, {sum(bool(entry['worst']) for entry in table)} with values")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
