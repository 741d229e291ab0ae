# ----------------------------------------------------------------------------
# test_pex.py : known-answer tests of the extracted op-amp's netlist
# ----------------------------------------------------------------------------
# A small Magic output written here (two bars in a string, one bar alone,
# one transistor) and the netlist that layout/pex.py makes of it, and the
# stability testbench's move of the sense network on an extracted cell.
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stability  # noqa: E402
from sunlath import measure  # noqa: E402

PORTS = "inp inn outp outn vcm ibias en enb vdd vss"

MAGIC = f"""* NGSPICE file created from opamp_flat.ext - technology: ihp-sg13g2
.subckt opamp_flat {PORTS} vcms R7_1.R1
X0 outp vcms vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u M=2
X1 outn R7_1.R1 vss rppd l=10u w=0.5u
X2 R7_1.R1 vcms vss rppd l=10u w=0.5u
X3 vdd outp vss rppd l=6u w=2u
C0 R7_1.R1 vss 2f
C1 a_0_0# vss 4f
C2 a_0_0# outp 1f
C3 a_1_1# a_2_2# 0.4f
C4 outp vcms 0.5f $ **FLOATING
C5 a_1_1# vss 0.001p
.ends
"""

EXT = """device rsubckt rppd 0 0 1 1 w=100 l=2000 "vss" "a_0_0#" 0 0 "outn" 100 1,1 "R7_1.R1" 100 1,1
device rsubckt rppd 1 1 2 2 w=100 l=2000 "vss" "a_1_1#" 0 0 "R7_1.R1" 100 1,1 "vcms" 100 1,1
device rsubckt rppd 2 2 3 3 w=400 l=1200 "vss" "a_2_2#" 0 0 "vdd" 400 1,1 "outp" 400 1,1
"""


def run_pex(tmp_path, magic=MAGIC, ext=EXT):
    (tmp_path / "m.spice").write_text(magic)
    (tmp_path / "m.ext").write_text(ext)
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "pex.py"),
                             str(tmp_path / "m.spice"), str(tmp_path / "m.ext"), str(out)],
                            capture_output=True, text=True)
    return result, (out.read_text() if out.exists() else "")


def capacitors(text):
    caps = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            caps[frozenset(words[1:3])] = float(words[3].rstrip("f"))
    return caps


def test_ports_in_schematic_order(tmp_path):
    result, text = run_pex(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f".subckt opamp {PORTS}\n" in text


def test_string_merged_and_joint_spread(tmp_path):
    _, text = run_pex(tmp_path)
    bars = [line.split() for line in text.splitlines() if " rppd " in line]
    assert sorted((b[1], b[2], b[5]) for b in bars) == sorted([("outn", "vcms", "l=20u"), ("vdd", "outp", "l=6u")])
    caps = capacitors(text)
    # the joint sits half way along the string: its 2 fF go 1 fF to each end
    assert caps[frozenset(("outn", "vss"))] == pytest.approx(1.0)
    assert caps[frozenset(("vcms", "vss"))] == pytest.approx(1.0)


def test_bodies_lose_substrate_and_spread_the_rest(tmp_path):
    _, text = run_pex(tmp_path)
    caps = capacitors(text)
    assert not any(net.startswith("a_") for pair in caps for net in pair)
    # body a_0_0 (outn to the joint): 1 fF to outp goes 0.5 fF on outn and
    # 0.25 fF on each end of the string through the joint. Body a_1_1 (joint
    # to vcms, so 0.25 outn and 0.75 vcms) meets body a_2_2 (half vdd, half
    # outp) through 0.4 fF. Magic's 0.5 fF from outp to vcms stays.
    assert caps[frozenset(("outn", "outp"))] == pytest.approx(0.5 + 0.25 + 0.4 * 0.25 * 0.5)
    assert caps[frozenset(("outp", "vcms"))] == pytest.approx(0.25 + 0.5 + 0.4 * 0.75 * 0.5)
    assert caps[frozenset(("vcms", "vdd"))] == pytest.approx(0.4 * 0.75 * 0.5)
    assert caps[frozenset(("outn", "vdd"))] == pytest.approx(0.4 * 0.25 * 0.5)
    # 1 fF written in pF, to the substrate, dropped with the body's
    assert sum(caps.values()) == pytest.approx(2.0 + 1.0 + 0.5 + 0.4)


def test_line_not_read_is_an_error(tmp_path):
    result, _ = run_pex(tmp_path, magic=MAGIC.replace("C5 a_1_1# vss 0.001p", "L1 outp outn 1n"))
    assert result.returncode != 0
    assert "line not read" in result.stderr


def test_missing_port_is_an_error(tmp_path):
    result, _ = run_pex(tmp_path, magic=MAGIC.replace(" ibias ", " ", 1))
    assert result.returncode != 0
    assert "ibias" in result.stderr


def test_bar_without_ext_record_is_an_error(tmp_path):
    result, _ = run_pex(tmp_path, ext="\n".join(EXT.splitlines()[:2]) + "\n")
    assert result.returncode != 0
    assert "rppd" in result.stderr


SENSE = """.subckt opamp inp inn outp outn vcm ibias en enb vdd vss
X23 vcms outn vss rppd l=380u w=0.5u
X51 vcms outp vss rppd l=380u w=0.5u
X75 outn vcms cap_cmim l=26u w=26u
X76 outp vcms cap_cmim l=26u w=26u
C318 outn vcms 3.79169f
C333 outp vcms 7.87604f
.ends opamp
"""


def test_stability_moves_sense_wiring_with_its_network():
    text = stability.probe_opamp(SENSE)
    assert ".subckt opamp inp inn outp outn vcm ibias en enb vdd vss sensep sensen" in text
    assert "C318 sensen vcms 3.79169f" in text
    assert "C333 sensep vcms 7.87604f" in text
    assert "X75 sensen vcms cap_cmim" in text


def test_stability_wants_the_four_sense_devices():
    with pytest.raises(measure.MeasureError, match="expected 4"):
        stability.probe_opamp(SENSE.replace("X76 outp vcms", "X76 outp vdd"))
