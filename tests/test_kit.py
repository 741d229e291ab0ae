# ----------------------------------------------------------------------------
# test_kit.py : block decks set to a corner
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sunlath import kit  # noqa: E402

DECK = """** title
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/opamp.spice
.param vdd=1.2 ibias=10u
.temp 27
.end
"""


def test_every_setting_is_set():
    text = kit.at_corner(DECK, "ss", "wcs", "bcs", 125, 1.08, "/b")
    assert ".lib cornerMOSlv.lib mos_ss\n" in text
    assert ".lib cornerRES.lib res_wcs\n" in text
    assert ".lib cornerCAP.lib cap_bcs\n" in text
    assert ".temp 125\n" in text
    assert ".param vdd=1.08 ibias=10u\n" in text
    assert ".include /b/opamp.spice\n" in text


def test_passives_may_be_absent():
    deck = DECK.replace(".lib cornerRES.lib res_typ\n", "").replace(".lib cornerCAP.lib cap_typ\n", "")
    assert ".temp -40\n" in kit.at_corner(deck, "ff", "bcs", "bcs", -40, 1.32, "/b")


@pytest.mark.parametrize("deck", [
    DECK.replace(".temp 27\n", ""),
    DECK.replace(".param vdd=1.2 ibias=10u\n", ".param ibias=10u\n"),
    DECK.replace(".lib cornerMOSlv.lib mos_tt\n", ""),
    DECK + ".temp 40\n",
    DECK.replace(".lib cornerRES.lib res_typ\n", ".lib cornerRES.lib res_typ\n" * 2),
], ids=["no_temp", "no_vdd", "no_mos", "two_temps", "two_res"])
def test_unset_deck_fails(deck):
    with pytest.raises(kit.CornerError):
        kit.at_corner(deck, "ss", "wcs", "wcs", 125, 1.08, "/b")
