# ----------------------------------------------------------------------------
# kit.py : run folders for decks that ngspice runs by hand
# ----------------------------------------------------------------------------
"""Run folders for block decks run outside sign-off."""

import os
import shutil

KIT = "ihp-sg13g2"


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
