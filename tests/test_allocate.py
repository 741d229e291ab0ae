# ----------------------------------------------------------------------------
# test_allocate.py : known-answer tests of the G1 allocation
# ----------------------------------------------------------------------------
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import allocate  # noqa: E402
import network  # noqa: E402
import write_values  # noqa: E402
from allocate import AllocateError  # noqa: E402

K_TRUE = 3.2e-6
GAMMA_TRUE = 2.7
A0_TRUE = 2260.0
HEADER = " ".join(allocate.COLUMNS)


def synthetic(scatter=0.0, seed=3):
    """Bench table made from known constants, gm rising as the root of the current."""
    ibias = np.array([2.5e-6, 5e-6, 7.5e-6, 10e-6, 15e-6, 20e-6])
    current = 50.0 * ibias
    gm = 0.1 * np.sqrt(current)
    av = np.full_like(ibias, 10.0)
    a0 = np.full_like(ibias, A0_TRUE)
    vn = np.sqrt(4 * allocate.BOLTZMANN * allocate.KELVIN * GAMMA_TRUE / gm)
    iip3 = np.sqrt(K_TRUE * 2 * current / gm * (1 + a0 / av) ** 3)
    if scatter:
        rng = np.random.default_rng(seed)
        a0 = a0 * (1 + scatter * rng.standard_normal(len(a0)))
        vn = vn * (1 + scatter * rng.standard_normal(len(vn)))
        iip3 = iip3 * (1 + scatter * rng.standard_normal(len(iip3)))
    rbar = np.full_like(ibias, network.rppd_resistance(allocate.BAR_LENGTH))
    return {"ibias_a": ibias, "idd_a": current, "gm_s": gm, "a0": a0,
            "vn_v": vn, "av": av, "iip3_v": iip3, "rbar_ohm": rbar}


def write_table(path, table):
    rows = zip(*(table[name] for name in allocate.COLUMNS))
    with open(path, "w") as handle:
        handle.write(HEADER + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ---------------------------------------------------------------- fit
def test_fit_returns_known_constants(tmp_path):
    path = tmp_path / "opamp_fit.txt"
    write_table(path, synthetic())
    constants = allocate.fit(allocate.read_table(path))
    assert constants["k"] == pytest.approx(K_TRUE, rel=1e-6)
    assert constants["gamma"] == pytest.approx(GAMMA_TRUE, rel=1e-6)
    assert constants["a0"] == pytest.approx(A0_TRUE, rel=1e-6)
    assert constants["spread"] < 1e-6


def test_fit_with_scatter_stays_close():
    constants = allocate.fit(synthetic(scatter=0.01))
    assert constants["k"] == pytest.approx(K_TRUE, rel=0.1)
    assert constants["gamma"] == pytest.approx(GAMMA_TRUE, rel=0.03)
    assert constants["a0"] == pytest.approx(A0_TRUE, rel=0.03)


# ---------------------------------------------------------------- equation (11)
def test_chain_current_by_hand():
    # scale 4/(2*500*2*10) = 2e-4, both cells (1.5 + 0.05)/6^3, cell 2 over E_f = 4
    cell1, cell2 = allocate.chain_current(20.0, k=2.0, gamma=1.5, a0=100.0, e_f=4.0,
                                          a_total=400.0, r_source=500.0, v_iip3=1.0, f_chain=10.0)
    assert cell1 == pytest.approx(2e-4 * 1.55 / 216)
    assert cell2 == pytest.approx(2e-4 * 1.55 / 216 / 4)
    assert cell1 + cell2 == pytest.approx(1.79398148e-6)


def test_filter_factor_of_lpf1():
    assert allocate.lpf1_response(0.0) == 1.0
    low, high = (allocate.lpf1_response(f) for f in allocate.TONES)
    assert allocate.filter_factor() == pytest.approx(1 / (low * low * high))


# ---------------------------------------------------------------- choice
GRID = [0.0, 0.5, 1.0, 1.5]
RISING = [1.0, 2.0, 3.0, 4.0]
FALLING = [40e-9, 36e-9, 30e-9, 25e-9]


def test_loose_limit_takes_least_current():
    assert allocate.choose(GRID, RISING, FALLING, 45e-9) == 0


def test_noise_limit_moves_choice():
    assert allocate.choose(GRID, RISING, FALLING, 35e-9) == 2
    assert allocate.choose(GRID, RISING, FALLING, 28e-9) == 3
    # least current among those that meet it, not the lowest noise
    assert allocate.choose(GRID, [4.0, 3.0, 1.0, 2.0], [20e-9] * 4, 35e-9) == 2


def test_choice_skips_points_without_network():
    assert allocate.choose(GRID, RISING, [None, None, 30e-9, 25e-9], 45e-9) == 2
    with pytest.raises(AllocateError):
        allocate.choose(GRID, RISING, [None] * 4, 45e-9)
    with pytest.raises(AllocateError):
        allocate.choose(GRID, RISING, FALLING, 20e-9)


# ---------------------------------------------------------------- noise
KT4 = 4 * network.BOLTZMANN * network.KELVIN


def test_thermal_of_10k():
    # 12.9 nV/rtHz for 10 kohm at 27 C, one on each side
    assert network.thermal(10e3) == pytest.approx(math.sqrt(2) * 12.87e-9, rel=2e-3)


def test_mfb_noise_at_dc():
    parts, amp_gain = network.mfb_noise((2000.0, 4000.0, 1000.0), 1e-9, 1e-10, freq=0.0, quiet=500.0)
    assert parts["r1"] == pytest.approx(math.sqrt(2 * KT4 * 1500.0))
    assert parts["r2"] == pytest.approx(math.sqrt(2 * KT4 * 4000.0) / 2)
    assert parts["r3"] == pytest.approx(math.sqrt(2 * KT4 * 1000.0) * 1.5)
    assert amp_gain == pytest.approx(1.5)


def test_mfb_noise_by_hand():
    # w = 1 rad/s, w C1 R1 = 1 and w C2 R3 = 1, gain 2:
    # R3 through |1.5 + j|, op-amp through |1000 ((2.5e-3 + 1e-3 j)(1 + j) - 1e-3)| = |0.5 + 3.5j|
    parts, amp_gain = network.mfb_noise((1000.0, 2000.0, 1000.0), 1e-3, 1e-3, freq=1 / (2 * math.pi))
    assert parts["r3"] == pytest.approx(network.thermal(1000.0) * math.sqrt(3.25))
    assert amp_gain == pytest.approx(math.sqrt(12.5))


def test_pga_noise():
    parts, amp_gain = network.pga_noise(1e3, 10e3)
    assert parts["r_in"] == pytest.approx(network.thermal(1e3))
    assert parts["r_feedback"] == pytest.approx(network.thermal(10e3) / 10)
    assert amp_gain == pytest.approx(1.1)


def test_gain_ahead():
    assert allocate.gain_ahead([2.0, -10j, 3.0], 4) == pytest.approx([1.0, 2.0, 20.0, 60.0])
    assert allocate.gain_ahead([2.0, 10.0], 2) == pytest.approx([1.0, 2.0])


def test_amp_densities_follow_gm(monkeypatch):
    table = synthetic()
    # gm rises as a power of the bias, so the log-log reading is exact between points
    monkeypatch.setattr(allocate, "STAGE_BIAS", {"lpf1": 20e-6, "pga1": 12e-6})
    densities = allocate.amp_densities(table, GAMMA_TRUE)
    for stage, bias in allocate.STAGE_BIAS.items():
        gm = 0.1 * math.sqrt(50.0 * bias)
        assert densities[stage] == pytest.approx(math.sqrt(KT4 * GAMMA_TRUE / gm), rel=1e-9)


def test_amp_densities_need_the_stage_bias():
    table = {name: values[:4] for name, values in synthetic().items()}
    with pytest.raises(AllocateError, match="outside"):
        allocate.amp_densities(table, GAMMA_TRUE)


def test_prediction_refers_each_stage():
    g1 = 3.0
    amps = {stage: 4e-9 for stage in allocate.STAGE_BIAS}
    total, shares, elements = allocate.predict_noise(g1, amps)
    values = network.network(g1)
    named = dict(elements)
    h1 = 10 ** (g1 / 20) * abs(allocate.biquad(500e3, network.Q_LPF1))
    assert named["lpf1.r1"] == pytest.approx(network.thermal(values["lpf1_r1"]))
    assert named["pga1.r_in"] == pytest.approx(network.thermal(values["pga1_seg"][0]) / h1)
    assert list(shares) == ["lpf1", "pga1", "lpf2", "pga2"]
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in shares.values())))
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for _, value in elements)))
    # a quieter op-amp lowers the figure, a higher G1 lowers it too
    quiet, _, _ = allocate.predict_noise(g1, {stage: 1e-9 for stage in allocate.STAGE_BIAS})
    higher, _, _ = allocate.predict_noise(g1 + 2, amps)
    assert quiet < total and higher < total


def test_heat_scales_rppd_alone():
    g1 = 3.0
    amps = {stage: 4e-9 for stage in allocate.STAGE_BIAS}
    cool = dict(allocate.predict_noise(g1, amps)[2])
    hot = dict(allocate.predict_noise(g1, amps, rppd_heat=2.0)[2])
    for name in ("lpf1.r1", "lpf1.r3", "lpf1.servo_rinj", "pga1.r_in", "lpf2.r2", "pga2.r_feedback"):
        assert hot[name] == pytest.approx(math.sqrt(2.0) * cool[name])
    for name in ("lpf1.opamp", "pga1.tap_tree", "pga2.opamp"):
        assert hot[name] == pytest.approx(cool[name])


def test_heat_of_bar():
    table = synthetic()
    assert allocate.heat(table, 27.0) == pytest.approx(1.0)
    table["rbar_ohm"] = table["rbar_ohm"] * 1.1
    assert allocate.heat(table, 127.0) == pytest.approx(1.1 * 400.15 / 300.15)
    assert allocate.heat(table, -40.0) < allocate.heat(table, 125.0)


def test_rppd_resistance_inverts_length():
    for resistance in (600.0, 2500.0, 100e3):
        for width in (0.5e-6, 1e-6):
            length = network.rppd_length(resistance, width)
            assert network.rppd_resistance(length, width) == pytest.approx(resistance)


# ---------------------------------------------------------------- LPF1 roots
@pytest.mark.parametrize("low_r1", [False, True])
def test_mfb_roots_meet_the_section(low_r1):
    gain, q, c1_side, c2 = 1.5, 0.9, 210e-12, 20e-12
    r1, r2, r3 = network.mfb(gain, network.F0, q, c1_side, c2, low_r1=low_r1)
    w0 = 1 / math.sqrt(r2 * r3 * c1_side * c2)
    assert w0 / (2 * math.pi) == pytest.approx(network.F0)
    assert w0 * c1_side / (1 / r1 + 1 / r2 + 1 / r3) == pytest.approx(q)
    assert r2 / r1 == pytest.approx(gain)


def test_lpf1_takes_the_low_r1_root():
    gain, c1_side, c2 = 10 ** (3.5 / 20), 210e-12, 20e-12
    high = network.mfb(gain, network.F0, network.Q_LPF1, c1_side, c2)
    low = network.mfb(gain, network.F0, network.Q_LPF1, c1_side, c2, low_r1=True)
    assert low[0] < high[0] / 2 and low[2] > high[2]
    assert network.network(3.5)["lpf1_r1"] == pytest.approx(low[0] - network.SOURCE_SIDE)
    # the low root's op-amp noise gain at 500 kHz is the smaller
    assert network.mfb_noise(low, c1_side, c2)[1] < network.mfb_noise(high, c1_side, c2)[1]


# ---------------------------------------------------------------- LPF2 capacitors
@pytest.mark.parametrize("g2_db", [0.0, 1.0, 2.5, 4.5, 6.0])
def test_lpf2_set_is_butterworth(g2_db):
    gain = 10 ** (g2_db / 20)
    c1_units, c2_units, (r1, r2, r3) = network.lpf2_capacitors(gain)
    assert c1_units + 2 * c2_units <= network.LPF2_UNIT_BUDGET
    c1_side, c2 = 2 * c1_units * network.CAP_UNIT, c2_units * network.CAP_UNIT
    assert c1_side / c2 >= 4 * 0.5 * (1 + gain) * (1 - 1e-9)
    w0 = 1 / math.sqrt(r2 * r3 * c1_side * c2)
    assert w0 / (2 * math.pi) == pytest.approx(network.F0)
    assert w0 * c1_side / (1 / r1 + 1 / r2 + 1 / r3) == pytest.approx(1 / math.sqrt(2))
    assert r2 / r1 == pytest.approx(gain)


def test_lpf2_set_follows_gain():
    # C2 of 2 units per side admits unity gain alone
    assert network.lpf2_capacitors(1.0)[:2] == (4, 2)
    assert network.lpf2_capacitors(2.0)[:2] == (3, 1)


def test_g1_without_capacitor_set(monkeypatch):
    with pytest.raises(ValueError, match="no LPF2 capacitor set"):
        network.lpf2_capacitors(10 ** (15 / 20))
    with pytest.raises(ValueError):
        network.network(-9.0)
    monkeypatch.setattr(network, "LPF2_UNIT_BUDGET", 4)
    with pytest.raises(ValueError):
        allocate.predict_noise(3.0, {stage: 4e-9 for stage in allocate.STAGE_BIAS})
    assert network.network(6.0)["lpf2_c1_units"] == 2


# ---------------------------------------------------------------- bad tables
GOOD_ROW = "1e-05 0.0005 0.0023 2480 4.4e-09 10 4.85 25760"


@pytest.mark.parametrize("text", [
    "",
    "ibias_a idd_a gm_s a0 vn_v av\n" + " ".join(GOOD_ROW.split()[:6]) + "\n" * 3,
    " ".join(allocate.COLUMNS[:-1]) + "\n" + (" ".join(GOOD_ROW.split()[:-1]) + "\n") * 3,
    HEADER + "\n" + GOOD_ROW + "\n" + GOOD_ROW.replace("2480", "24B0") + "\n" + GOOD_ROW + "\n",
    HEADER + "\n" + GOOD_ROW + "\n" + GOOD_ROW.rsplit(" ", 1)[0] + "\n" + GOOD_ROW + "\n",
    HEADER + "\n" + GOOD_ROW + "\n" + GOOD_ROW.replace("4.85", "nan") + "\n" + GOOD_ROW + "\n",
    HEADER + "\n" + GOOD_ROW + "\n" + GOOD_ROW.replace("4.85", "-999") + "\n" + GOOD_ROW + "\n",
    HEADER + "\n" + GOOD_ROW + "\n",
], ids=["empty", "no_iip3_column", "no_bar_column", "letter", "short_row", "nan", "sentinel", "one_row"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "opamp_fit.txt"
    path.write_text(text)
    with pytest.raises(AllocateError):
        allocate.read_table(path)


def test_main_stops_on_garbled_table(tmp_path, capsys):
    path = tmp_path / "opamp_fit.txt"
    path.write_text(HEADER + "\n" + GOOD_ROW.replace("2480", "24B0") + "\n")
    out = tmp_path / "values.spice"
    assert allocate.main(["--table", str(path), "--write", "--out", str(out)]) == 1
    assert "error" in capsys.readouterr().err
    assert not out.exists()


def test_main_stops_on_missing_table(tmp_path, capsys):
    assert allocate.main(["--table", str(tmp_path / "none.txt")]) == 1
    assert "can't read" in capsys.readouterr().err


def lpf2_copy(tmp_path):
    path = tmp_path / "lpf2.spice"
    shutil.copyfile(os.path.join(ROOT, "spice", "lpf2.spice"), path)
    return path


def chosen_g1(printed):
    return float(printed.split("Chosen G1 = ")[1].split()[0])


def test_main_reports_choice(tmp_path, capsys):
    path = tmp_path / "opamp_fit.txt"
    write_table(path, synthetic())
    out, lpf2 = tmp_path / "values.spice", lpf2_copy(tmp_path)
    assert allocate.main(["--table", str(path), "--write", "--out", str(out), "--lpf2", str(lpf2)]) == 0
    chosen = chosen_g1(capsys.readouterr().out)
    assert f"G1 = {chosen:g} dB" in out.read_text()
    values = network.network(chosen)
    text = lpf2.read_text()
    assert text.count(" capbank\n") == values["lpf2_c1_units"] + 2 * values["lpf2_c2_units"]
    assert f"for G1 = {chosen:g} dB" in text


def test_margin_moves_choice(tmp_path, capsys):
    path = tmp_path / "opamp_fit.txt"
    write_table(path, synthetic())
    choices = {}
    for margin in (0, 20):
        assert allocate.main(["--table", str(path), "--margin", str(margin)]) == 0
        choices[margin] = chosen_g1(capsys.readouterr().out)
    assert choices[20] > choices[0]

    # the point below each choice misses its limit
    amps = allocate.amp_densities(synthetic(), GAMMA_TRUE)
    rppd_heat = allocate.heat(synthetic(), allocate.NOISE_CORNER[4])
    for margin, chosen in choices.items():
        limit = allocate.NOISE_LIMIT * (1 - margin / 100)
        assert allocate.predict_noise(chosen, amps, rppd_heat)[0] <= limit
        assert allocate.predict_noise(chosen - 0.5, amps, rppd_heat)[0] > limit


def test_main_marks_g1_without_capacitors(tmp_path, capsys, monkeypatch):
    path = tmp_path / "opamp_fit.txt"
    write_table(path, synthetic())
    monkeypatch.setattr(network, "LPF2_UNIT_BUDGET", 4)
    assert allocate.main(["--table", str(path), "--margin", "0"]) == 0
    printed = capsys.readouterr().out
    assert printed.count("none") == len(allocate.G1_GRID) - 1
    assert chosen_g1(printed) == 6.0


def test_main_rejects_bad_margin(tmp_path):
    with pytest.raises(SystemExit):
        allocate.main(["--table", str(tmp_path / "none.txt"), "--margin", "100"])


# ---------------------------------------------------------------- generated files
def test_unit_lines_repeat_instances():
    values = network.network(0.0)
    block = write_values.unit_lines(0.0)
    instances = [line for line in block if line.startswith("x")]
    assert len(instances) == values["lpf2_c1_units"] + 2 * values["lpf2_c2_units"]
    assert all(" m=" not in line for line in block)
    assert sum(line.startswith("xc1_") for line in instances) == values["lpf2_c1_units"]


@pytest.mark.parametrize("text", [
    "xamp ap an outp outn vcm ibias en enb vdd vss opamp\n",
    write_values.UNITS_BEGIN + "\n",
    write_values.UNITS_END + "\n" + write_values.UNITS_BEGIN + "\n",
    (write_values.UNITS_BEGIN + "\n" + write_values.UNITS_END + "\n") * 2,
], ids=["none", "no_end", "reversed", "twice"])
def test_splice_needs_one_marker_pair(text):
    with pytest.raises(ValueError):
        write_values.splice(text, ["* units"])


def test_failed_write_leaves_both_files(tmp_path):
    out, lpf2 = tmp_path / "values.spice", tmp_path / "lpf2.spice"
    lpf2.write_text("* no markers\n")
    with pytest.raises(ValueError):
        write_values.main(["--g1-db", "3", "--out", str(out), "--lpf2", str(lpf2)])
    assert not out.exists()
    assert lpf2.read_text() == "* no markers\n"


def test_committed_files_match_their_g1(tmp_path):
    with open(os.path.join(ROOT, "spice", "values.spice")) as handle:
        committed = handle.read()
    g1 = float(committed.split("for G1 = ")[1].split()[0])
    out, lpf2 = tmp_path / "values.spice", lpf2_copy(tmp_path)
    write_values.main(["--g1-db", f"{g1:g}", "--out", str(out), "--lpf2", str(lpf2)])
    assert out.read_text() == committed
    with open(os.path.join(ROOT, "spice", "lpf2.spice")) as handle:
        assert lpf2.read_text() == handle.read()
