# ----------------------------------------------------------------------------
# test_model.py : known-answer tests of the chain model's parameter fits
# ----------------------------------------------------------------------------
import math
import os
import subprocess

import numpy as np
import pytest

from sunlath import model
from sunlath.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "sunlath_opamp.osdi")


def one_pole_record(a0, gbw, start=1e3, stop=1e9, per_decade=20):
    decades = math.log10(stop / start)
    freq = start * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)
    return freq, np.abs(a0 / (1 + 1j * freq * a0 / gbw))


# ---------------------------------------------------------------- values file
def test_lengths_and_g1():
    lengths, g1 = model.read_lengths(os.path.join(CASES, "values_good.spice"))
    assert g1 == 3.5
    assert lengths == {"lpf1_r1_l": 1.4808e-05, "servo_rinj_l_n": 2.0159e-04}


@pytest.mark.parametrize("name", ["values_no_g1.spice", "values_garbled.spice",
                                  "values_bad_line.spice", "no_such_file.spice"])
def test_bad_values_file_fails(name):
    with pytest.raises(MeasureError):
        model.read_lengths(os.path.join(CASES, name))


def test_missing_length_fails():
    with pytest.raises(MeasureError):
        model.length({"lpf1_r1_l": 1e-5}, "lpf1_r2_l")


# ---------------------------------------------------------------- chain levels
def chain_levels():
    values = {}
    for number, (stage, (inputs, outputs)) in enumerate(model.CHAIN_NODES.items()):
        values[inputs[0]], values[inputs[1]] = f"{0.60 + 0.01 * number:.4f}", f"{0.62 + 0.01 * number:.4f}"
        values[outputs[0]], values[outputs[1]] = f"{0.70 - 0.02 * number:.4f}", "0.5000"
    return values


def test_common_modes():
    levels = model.common_modes(chain_levels())
    assert levels["lpf1"] == pytest.approx((0.61, 0.60))
    assert levels["servo"] == pytest.approx((0.65, 0.56))


def test_common_modes_need_every_node():
    values = chain_levels()
    del values["xdut.xpga2.an"]
    with pytest.raises(MeasureError, match="xdut.xpga2.an"):
        model.common_modes(values)


# ---------------------------------------------------------------- passives
def test_rppd_line():
    per_metre, end = model.rppd_line(5e-6, 258.4e6 * 5e-6 + 70, 100e-6, 258.4e6 * 100e-6 + 70)
    assert per_metre == pytest.approx(258.4e6, rel=1e-9)
    assert end == pytest.approx(70.0, abs=1e-6)


def test_rppd_line_needs_short_bar_first():
    with pytest.raises(MeasureError):
        model.rppd_line(100e-6, 25910.0, 5e-6, 1362.0)


def test_rppd_line_fails_when_longer_bar_reads_less():
    with pytest.raises(MeasureError):
        model.rppd_line(5e-6, 25910.0, 100e-6, 1362.0)


def test_capacitance():
    assert model.capacitance(2 * math.pi * 1e6 * 4.85e-12, 1e6) == pytest.approx(4.85e-12, rel=1e-12)
    with pytest.raises(MeasureError):
        model.capacitance(-1e-6, 1e6)
    with pytest.raises(MeasureError):
        model.capacitance(float("nan"), 1e6)


# ---------------------------------------------------------------- op-amp
def test_one_pole_recovers_gain_and_gbw():
    freq, mag = one_pole_record(2000.0, 80e6)
    a0, gbw, ratio = model.one_pole(freq, mag)
    assert a0 == pytest.approx(2000.0, rel=1e-3)
    assert gbw == pytest.approx(80e6, rel=2e-3)
    assert ratio == pytest.approx(40.0, rel=2e-3)


def test_one_pole_tells_gbw_apart():
    freq, mag = one_pole_record(2000.0, 40e6)
    assert model.one_pole(freq, mag)[1] == pytest.approx(40e6, rel=2e-3)


def test_one_pole_fails_on_short_or_bad_record():
    freq, mag = one_pole_record(2000.0, 80e6, stop=1e6)
    with pytest.raises(MeasureError):
        model.one_pole(freq, mag)
    freq, mag = one_pole_record(2000.0, 80e6)
    mag[5] = float("nan")
    with pytest.raises(MeasureError):
        model.one_pole(freq, mag)
    with pytest.raises(MeasureError):
        model.one_pole(freq, np.ones_like(freq))


def two_pole_record(a0, gbw, second):
    freq = 1e3 * 10 ** (np.arange(121) / 20)
    response = a0 / (1 + 1j * freq * a0 / gbw) / (1 + 1j * freq / second)
    return freq, np.abs(response), np.degrees(np.unwrap(np.angle(response)))


def test_pole_pair_recovers_second_pole():
    freq, mag, phase = two_pole_record(1000.0, 80e6, 30e6)
    a0, gbw, second, _ = model.pole_pair(freq, mag, phase)
    assert a0 == pytest.approx(1000.0, rel=1e-3)
    assert gbw == pytest.approx(80e6, rel=3e-3)
    assert second == pytest.approx(30e6, rel=2e-2)


def test_pole_pair_of_one_pole_is_infinite():
    freq, mag, phase = two_pole_record(1000.0, 80e6, 1e15)
    assert model.pole_pair(freq, mag, phase)[2] > 1e11


def test_pole_pair_fails_on_bad_phase():
    freq, mag, phase = two_pole_record(1000.0, 80e6, 30e6)
    phase[60] = float("nan")
    with pytest.raises(MeasureError):
        model.pole_pair(freq, mag, phase)
    with pytest.raises(MeasureError):
        model.pole_pair(freq, mag, -phase)


def test_slope_either_order():
    levels = np.array([0.1, 0.14, 0.2])
    assert model.slope(levels, 3e-3 * levels ** 3) == pytest.approx(3.0, abs=1e-9)
    assert model.slope(levels[::-1], 3e-3 * levels[::-1] ** 3) == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(MeasureError):
        model.slope(levels[:2], levels[:2] ** 3)
    with pytest.raises(MeasureError):
        model.slope(levels, -levels ** 3)


def thirds_for(b3, levels, beta, a0, gbw, f_tone):
    return b3 * np.asarray(levels) ** 3 / (4 * model.loop_factor(beta, a0, gbw, 3 * f_tone))


def test_third_order_recovers_b3():
    levels = [0.1, 0.141, 0.2]
    thirds = thirds_for(2.5e-3, levels, 1 / 11, 900.0, 75e6, 500e3)
    b3, slope = model.third_order(levels, thirds, 1 / 11, 900.0, 75e6, 500e3)
    assert b3 == pytest.approx(2.5e-3, rel=1e-9)
    assert slope == pytest.approx(3.0, abs=1e-9)
    reverse = model.third_order(levels[::-1], thirds[::-1], 1 / 11, 900.0, 75e6, 500e3)
    assert reverse[0] == pytest.approx(2.5e-3, rel=1e-9)


def test_third_order_fails_off_its_slope():
    levels = np.array([0.1, 0.141, 0.2])
    with pytest.raises(MeasureError, match="dB per dB"):
        model.third_order(levels, 1e-3 * levels ** 2, 1 / 11, 900.0, 75e6, 500e3)
    with pytest.raises(MeasureError, match="dB per dB"):
        model.third_order(levels, 1e-1 * levels ** 4, 1 / 11, 900.0, 75e6, 500e3)


def test_loop_factor():
    assert model.loop_factor(0.1, 1e3, 1e8, 0.0) == pytest.approx(0.101, rel=1e-12)
    assert model.loop_factor(0.0, 1e3, 1e8, 1e6) == pytest.approx(math.hypot(1e-3, 1e-2), rel=1e-9)


def test_harmonics_on_uneven_steps():
    steps = np.random.default_rng(3).uniform(0.5, 1.5, 3000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t *= 6e-6 / t[-1]
    phase = 2 * np.pi * 500e3 * t
    v = 0.6 + 0.2 * np.sin(phase + 0.3) + 4e-6 * np.cos(3 * phase - 1.0) + 1e-7 * np.sin(5 * phase)
    first, third = model.harmonics(t, v, 500e3, 2)
    assert first == pytest.approx(0.2, rel=1e-6)
    assert third == pytest.approx(4e-6, rel=1e-3)


def test_harmonics_needs_whole_record():
    t = np.linspace(0, 3e-6, 2000)
    with pytest.raises(MeasureError):
        model.harmonics(t, np.sin(2 * np.pi * 500e3 * t), 500e3, 2)
    t = np.linspace(0, 6e-6, 2000)
    v = np.sin(2 * np.pi * 500e3 * t)
    v[100] = float("inf")
    with pytest.raises(MeasureError):
        model.harmonics(t, v, 500e3, 2)


# ---------------------------------------------------------------- agreement
def test_mag_error_either_order():
    freq = np.geomspace(1e5, 2e6, 66)
    base = 12.0 - 3.0 * (freq / 1e6) ** 4
    moved = base.copy()
    moved[40] += 0.3
    moved[10] -= 0.1
    assert model.mag_error(freq, base, freq, moved, 1e5, 2e6) == pytest.approx(0.3, abs=1e-9)
    assert model.mag_error(freq, moved, freq, base, 1e5, 2e6) == pytest.approx(0.3, abs=1e-9)


def test_mag_error_interpolates_other_grid():
    freq = np.geomspace(1e5, 2e6, 66)
    fine = np.geomspace(1e5, 2e6, 300)
    slope = lambda f: 20 * np.log10(f / 1e5)
    assert model.mag_error(freq, slope(freq) + 0.25, fine, slope(fine), 1e5, 2e6) == pytest.approx(0.25, abs=1e-6)


def test_mag_error_fails_on_short_band_or_bad_value():
    freq = np.geomspace(1e5, 1.5e6, 50)
    full = np.geomspace(1e5, 2e6, 66)
    with pytest.raises(MeasureError):
        model.mag_error(full, np.zeros(66), freq, np.zeros(50), 1e5, 2e6)
    bad = np.zeros(66)
    bad[3] = float("nan")
    with pytest.raises(MeasureError):
        model.mag_error(full, bad, full, np.zeros(66), 1e5, 2e6)


# ---------------------------------------------------------------- Verilog-A op-amp
def run_deck(tmp_path, text):
    deck = tmp_path / "opamp.sp"
    deck.write_text(text)
    os.symlink(OSDI, tmp_path / "sunlath_opamp.osdi")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def test_verilog_a_opamp_gain_pole_and_third_order(tmp_path):
    """The compiled op-amp in an inverting stage gives back A0, GBW and b3."""
    assert os.path.isfile(OSDI), "run make model"
    a0, gbw, b3 = 1500.0, 60e6, 4e-3
    text = f"""* op-amp model check
.control
pre_osdi sunlath_opamp.osdi
.endc
.model amp sunlath_opamp vocm=0.6 rout=1
vcm cm 0 0.6
vp sp cm dc 0 ac 0.5 sin(0 {{tone/2}} 500k)
vn sn cm dc 0 ac -0.5 sin(0 {{-tone/2}} 500k)
.param tone = 0.01
r1 sp inn 2k
r2 sn inp 2k
r3 outp inn 20k
r4 outn inp 20k
nopen ap an op on amp a0={a0} gbw={gbw} vn=0 b3={b3}
vap ap cm dc 0 ac 0.5
van an cm dc 0 ac -0.5
rlp op cm 10k
rln on cm 10k
n1 inp inn outp outn amp a0={a0} gbw={gbw} vn=0 b3={b3}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let a = mag(v(op) - v(on))
wrdata open.txt a
destroy all
foreach level 0.01 0.01414 0.02
  alterparam tone = $level
  reset
  tran 2n 6u 0 2n
  let d = v(outp) - v(outn)
  wrdata tone_$level d
  destroy all
end
.endc
.end
"""
    run_deck(tmp_path, text)
    from sunlath import measure
    record = measure.read_wrdata(tmp_path / "open.txt", ["frequency", "a"])
    fit_a0, fit_gbw, _ = model.one_pole(record["frequency"], record["a"])
    assert fit_a0 == pytest.approx(a0, rel=1e-3)
    assert fit_gbw == pytest.approx(gbw, rel=1e-3)
    levels, thirds = [], []
    for level in ("0.01", "0.01414", "0.02"):
        tone = measure.read_wrdata(tmp_path / f"tone_{level}", ["time", "d"])
        first, third = model.harmonics(tone["time"], tone["d"], 500e3, 2)
        levels.append(first)
        thirds.append(third)
    fit_b3, slope = model.third_order(levels, thirds, 1 / 11, fit_a0, fit_gbw, 500e3)
    assert slope == pytest.approx(3.0, abs=0.05)
    assert fit_b3 == pytest.approx(b3, rel=0.05)


def input_capacitance_deck(cin, second):
    """The fixture's drive, 0.5 V through 1 F on one input and second V in antiphase on the other."""
    return f"""* op-amp model input capacitance
.control
pre_osdi sunlath_opamp.osdi
.endc
.model amp sunlath_opamp vocm=0.6 rout=1
vcm cm 0 0.6
vsig sig cm dc 0 ac 0.5
vsgn sgn cm dc 0 ac {second} 180
cxp ap sig 1
cxn an sgn 1
lfp cm ap 1e9
lfn cm an 1e9
nopen ap an op on amp a0=1000 gbw=50e6 vn=0 b3=0 cin={cin}
rlp op cm 10k
rln on cm 10k
.control
ac lin 1 1meg 1meg
let cin = -imag(i(vsig))
echo "cin_current = $&cin"
.endc
.end
"""


def input_current(tmp_path, cin, second=0.5):
    log = run_deck(tmp_path, input_capacitance_deck(cin, second))
    found = [line.split("=")[1] for line in log.splitlines() if line.startswith("cin_current")]
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def test_verilog_a_opamp_input_capacitance(tmp_path):
    """The antiphase drive gives back the capacitance between the inputs."""
    assert os.path.isfile(OSDI), "run make model"
    assert model.capacitance(input_current(tmp_path, 0.68e-12), 1e6) == pytest.approx(0.68e-12, rel=1e-4)


def test_input_capacitance_one_side_reads_half(tmp_path):
    """With the second input left at AC ground, the inputs carry half the voltage."""
    assert os.path.isfile(OSDI), "run make model"
    current = input_current(tmp_path, 0.68e-12, second=0)
    assert model.capacitance(current, 1e6) == pytest.approx(0.34e-12, rel=1e-4)
    with pytest.raises(MeasureError):
        model.capacitance(-current, 1e6)
