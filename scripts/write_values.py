# ----------------------------------------------------------------------------
# write_values.py : generated resistor lengths and LPF2 capacitor units
# ----------------------------------------------------------------------------
"""Write spice/values.spice and LPF2's capacitor units for a given G1."""

import argparse
import sys

import network

WIDE = 1e-6
NARROW = 0.5e-6
SERVO_RS_SEGMENTS = 20

# the generated part of lpf2.spice lies between these lines
UNITS_BEGIN = "* capacitor units, written by scripts/write_values.py"
UNITS_END = "* end of the generated capacitor units"
TUNE = "t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank"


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


def unit_lines(g1_db):
    """Capbank instances of LPF2's C1 and C2 for this G1."""
    values = network.network(g1_db)
    c1_units, c2_units = values["lpf2_c1_units"], values["lpf2_c2_units"]
    picked = f"the quietest set within {network.LPF2_UNIT_BUDGET} units at this gain"
    out = [
        f"{UNITS_BEGIN} for G1 = {g1_db:g} dB; do not edit by hand",
        f"* C1, {c1_units} units of 5 pF floating, orientation alternated for symmetry",
    ]
    for k in range(c1_units):
        nodes = "xp xn" if k % 2 == 0 else "xn xp"
        out.append(f"xc1_{k:<2} {nodes} {TUNE}")
    out.append(f"* C2, {c2_units} unit{'s' if c2_units > 1 else ''} of 5 pF per side, {picked}")
    for side, nodes in (("p", "outn ap"), ("n", "outp an")):
        for k in range(c2_units):
            out.append(f"xc2{side}_{k:<2} {nodes} {TUNE}")
    out.append(UNITS_END)
    return out


def splice(text, block):
    """text with the lines between the unit markers replaced by block."""
    rows = text.splitlines()
    begins = [k for k, row in enumerate(rows) if row.startswith(UNITS_BEGIN)]
    ends = [k for k, row in enumerate(rows) if row.startswith(UNITS_END)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ValueError("lpf2.spice must hold one pair of capacitor unit markers, "
                         f"found {len(begins)} begin and {len(ends)} end")
    return "\n".join(rows[:begins[0]] + block + rows[ends[0] + 1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--g1-db", type=float, required=True)
    parser.add_argument("--out", default="spice/values.spice")
    parser.add_argument("--lpf2", default="spice/lpf2.spice")
    args = parser.parse_args(argv)
    if not 0.0 <= args.g1_db <= 6.0:
        parser.error("G1 must lie in 0 to 6 dB")

    # both files are made before either is written, so a failure leaves neither half done
    values_text = "\n".join(lines(args.g1_db)) + "\n"
    with open(args.lpf2) as handle:
        lpf2_text = splice(handle.read(), unit_lines(args.g1_db))
    with open(args.out, "w") as handle:
        handle.write(values_text)
    with open(args.lpf2, "w") as handle:
        handle.write(lpf2_text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
