# ----------------------------------------------------------------------------
# cells.py : leaf cell netlists that a sign-off netlist lacks
# ----------------------------------------------------------------------------
import os
import re

from sunlath.measure import MeasureError

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LEAVES = ("opamp", "capbank", "tapsel", "bias")


def missing_leaves(defined):
    """Text of each leaf netlist in build/ whose subckt the given text lacks."""
    parts = []
    for cell in LEAVES:
        if not re.search(rf"^\.subckt\s+{cell}\s", defined, re.MULTILINE | re.IGNORECASE):
            path = os.path.join(ROOT, "build", f"{cell}.spice")
            if not os.path.isfile(path):
                raise MeasureError(f"{path} is missing; run make netlist")
            with open(path) as handle:
                parts.append(handle.read())
    return parts
