# ----------------------------------------------------------------------------
# write_values.py : SPICE parameters of the stage resistors
# ----------------------------------------------------------------------------
"""Write spice/values.spice, the rppd lengths that follow from G1."""

import argparse
import sys

import network

WIDE = 1e-6
NARROW = 0.5e-6
SERVO_RS_SEGMENTS = 20


def lines(g1_db):
    values = network.network(g1_db)
    out = [
        "* " + "-" * 76,
        "* values.spice : rppd lengths of the stages, generated",
        "* " + "-" * 76,
        f"* Written by scripts/write_values.py for G1 = {g1_db:g} dB; do not edit by hand.",
        "* Lengths in metres, rppd widths of 1 um unless the name ends in _n (0.5 um).",
        "",
    ]

    def param(name, resistance, width=WIDE):
        out.append(f".param {name:<16} = {network.rppd_length(resistance, width):.4e}"
                   f"   $ {resistance:10.1f} ohm")

    for stage in ("lpf1", "lpf2"):
        for r in ("r1", "r2", "r3"):
            param(f"{stage}_{r}_l", values[f"{stage}_{r}"])
    for stage in ("pga1", "pga2"):
        for k, segment in enumerate(values[f"{stage}_seg"]):
            param(f"{stage}_s{k}_l", segment)
    param("servo_rinj_l_n", values["servo_rinj"], NARROW)
    param("servo_rs_l_n", values["servo_rs"] / SERVO_RS_SEGMENTS, NARROW)
    param("servo_rw_l_n", values["servo_rw"], NARROW)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--g1-db", type=float, required=True)
    parser.add_argument("--out", default="spice/values.spice")
    args = parser.parse_args(argv)
    if not 0.0 <= args.g1_db <= 6.0:
        parser.error("G1 must lie in 0 to 6 dB")
    text = "\n".join(lines(args.g1_db)) + "\n"
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
