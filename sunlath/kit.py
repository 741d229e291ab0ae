# ----------------------------------------------------------------------------
# kit.py : run folders for decks that ngspice runs by hand
# ----------------------------------------------------------------------------
"""Run folders and corner settings for block decks run outside sign-off."""

import os
import re
import shutil

KIT = "ihp-sg13g2"


class CornerError(Exception):
    """A deck whose corner lines can't be set."""


def run_folder(folder):
    """Make folder, copy the kit's .spiceinit into it and return ngspice's environment.

    The kit is named here, since a shell may hold another one in PDK. An
    OSError names the file that could not be copied.
    """
    env = dict(os.environ, PDK=KIT)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(env["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit")
    shutil.copyfile(init, os.path.join(folder, ".spiceinit"))
    return env


def at_corner(text, mos, res, cap, temp, vdd, build):
    """A block deck's text at one corner; every setting must be found exactly once.

    The rppd and cap_cmim lines may be absent. Decks include build/ relative
    to their own folder, so those paths are made absolute.
    """
    rules = [
        (r"(cornerMOSlv\.lib\s+)mos_\w+", rf"\g<1>mos_{mos}", True),
        (r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{res}", False),
        (r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{cap}", False),
        (r"(?m)^\.temp\s+\S+", f".temp {temp}", True),
        (r"(?m)^(\.param\b.*?\b(?:vdd|vsupply)\s*=\s*)[0-9.]+", rf"\g<1>{vdd}", True),
    ]
    for pattern, replacement, needed in rules:
        text, count = re.subn(pattern, replacement, text)
        if count > 1 or (needed and count == 0):
            raise CornerError(f"{count} matches of {pattern}")
    return text.replace("../../build/", build + "/")
