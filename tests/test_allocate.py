# ----------------------------------------------------------------------------
# test_allocate.py : known-answer tests of the G1 allocation
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import allocate  # noqa: E402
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
    return {"ibias_a": ibias, "idd_a": current, "gm_s": gm, "a0": a0,
            "vn_v": vn, "av": av, "iip3_v": iip3}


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


def test_choice_moves_to_nearest_accepted():
    grid = [0.0, 0.5, 1.0, 1.5]
    totals = [1.0, 2.0, 3.0, 4.0]
    assert allocate.choose(grid, totals, [False, False, True, True]) == (1.0, 0.0)
    assert allocate.choose(grid, totals, [True, True, True, True]) == (0.0, 0.0)
    with pytest.raises(AllocateError):
        allocate.choose(grid, totals, [False] * 4)


# ---------------------------------------------------------------- bad tables
GOOD_ROW = "1e-05 0.0005 0.0023 2480 4.4e-09 10 4.85"


@pytest.mark.parametrize("text", [
    "",
    "ibias_a idd_a gm_s a0 vn_v av\n" + " ".join(GOOD_ROW.split()[:6]) + "\n" * 3,
    HEADER + "\n" + GOOD_ROW + "\n" + GOOD_ROW.replace("2480", "24B0") + "\n" + GOOD_ROW + "\n",
    HEADER + "\n" + GOOD_ROW + "\n" + GOOD_ROW.rsplit(" ", 1)[0] + "\n" + GOOD_ROW + "\n",
    HEADER + "\n" + GOOD_ROW + "\n" + GOOD_ROW.replace("4.85", "nan") + "\n" + GOOD_ROW + "\n",
    HEADER + "\n" + GOOD_ROW + "\n" + GOOD_ROW.replace("4.85", "-999") + "\n" + GOOD_ROW + "\n",
    HEADER + "\n" + GOOD_ROW + "\n",
], ids=["empty", "no_iip3_column", "letter", "short_row", "nan", "sentinel", "one_row"])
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


def test_main_reports_choice(tmp_path, capsys):
    path = tmp_path / "opamp_fit.txt"
    write_table(path, synthetic())
    out = tmp_path / "values.spice"
    assert allocate.main(["--table", str(path), "--write", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    chosen = float(printed.split("chosen G1 = ")[1].split()[0])
    assert allocate.accepted(chosen)
    assert f"G1 = {chosen:g} dB" in out.read_text()
