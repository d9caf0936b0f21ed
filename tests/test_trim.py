# Trim measurements: balance point, best code, code error and the log readers
import math

import numpy as np
import pytest

from almond.trim import (
    TrimError, balance_point, best_code, code_error, code_point, code_swings, read_table, read_values,
)

DRIVE = np.linspace(-0.3, 0.3, 121)
CENTRE = 0.0123


def linear_pair(slope=0.01):
    return 2e-3 + slope * (DRIVE - CENTRE), 2e-3 - slope * (DRIVE - CENTRE)


@pytest.mark.parametrize("slope", [0.01, -0.01, 0.003])
def test_balance_point_known(slope):
    current_p, current_n = linear_pair(slope)
    assert balance_point(DRIVE, current_p, current_n) == pytest.approx(CENTRE, abs=1e-9)


def test_balance_point_on_a_sweep_point():
    current_p, current_n = 2e-3 + 0.01 * DRIVE, 2e-3 - 0.01 * DRIVE
    assert balance_point(DRIVE, current_p, current_n) == pytest.approx(0.0, abs=1e-12)


def test_balance_point_curved():
    # tanh split of a 4 mA tail around 12.3 mV: linear interpolation lands within a tenth of the 5 mV step
    split = np.tanh((DRIVE - CENTRE) / 0.05)
    assert balance_point(DRIVE, 2e-3 * (1 + split), 2e-3 * (1 - split)) == pytest.approx(CENTRE, abs=0.5e-3)


def test_balance_point_without_a_crossing_fails():
    with pytest.raises(TrimError, match="0 times"):
        balance_point(DRIVE, np.full(DRIVE.size, 3e-3), np.full(DRIVE.size, 1e-3))


def test_balance_point_with_two_crossings_fails():
    difference = np.cos(DRIVE * 10)
    with pytest.raises(TrimError, match="2 times"):
        balance_point(DRIVE, 2e-3 + 1e-3 * difference, 2e-3 - 1e-3 * difference)


@pytest.mark.parametrize("drive, current_p, current_n", [
    (DRIVE[::-1], *linear_pair()),
    (DRIVE[:-1], *linear_pair()),
    (DRIVE, np.where(DRIVE > 0.2, np.nan, linear_pair()[0]), linear_pair()[1]),
    (DRIVE[:1], linear_pair()[0][:1], linear_pair()[1][:1]),
])
def test_balance_point_garbled_fails(drive, current_p, current_n):
    with pytest.raises(TrimError):
        balance_point(drive, current_p, current_n)


def test_best_code_known():
    swings = [0.300 + 0.0035 * code for code in range(32)]
    assert best_code(swings, 0.348) == 14
    assert best_code(swings, 0.3462) == 13
    assert best_code(swings[::-1], 0.348) == 17


def test_best_code_tie_takes_the_lower_code():
    swings = [0.300 + 0.004 * code for code in range(32)]
    assert best_code(swings, 0.302) == 0
    assert best_code(swings, 0.350) == 12


def test_best_code_at_the_ends():
    swings = [0.300 + 0.0035 * code for code in range(32)]
    assert best_code(swings, 0.1) == 0
    assert best_code(swings, 0.9) == 31


@pytest.mark.parametrize("swings, target", [
    ([0.3] * 31, 0.3),
    ([0.3] * 31 + [math.nan], 0.3),
    ([0.3 + 0.001 * code for code in range(32)], math.inf),
])
def test_best_code_garbled_fails(swings, target):
    with pytest.raises(TrimError):
        best_code(swings, target)


def test_code_error_signed():
    assert code_error(14, 12) == 2
    assert code_error(12, 14) == -2
    assert code_error(0, 31) == -31


@pytest.mark.parametrize("final, best", [(32, 1), (-1, 3), (4, 40)])
def test_code_error_out_of_range_fails(final, best):
    with pytest.raises(TrimError):
        code_error(final, best)


def sweep_table(codes=range(32), low=0.9, drive=0.8):
    rows = [(code, sign * drive, 1.6 if sign > 0 else low, 0.30 + 0.001 * code) for code in codes for sign in (-1, 1)]
    return {name: np.array([row[k] for row in rows]) for k, name in enumerate(("code", "drive", "gate", "replica"))}


def test_code_swings_known():
    swings, replicas = code_swings(sweep_table())
    assert swings == pytest.approx([0.7] * 32)
    assert replicas[0] == pytest.approx(0.30) and replicas[31] == pytest.approx(0.331)


def test_code_swings_in_any_row_order():
    table = sweep_table()
    table["gate"] = table["gate"] + 0.01 * table["code"] * (table["drive"] > 0)
    order = np.arange(64)[::-1]
    swings, _ = code_swings({name: values[order] for name, values in table.items()})
    assert swings[0] == pytest.approx(0.7) and swings[31] == pytest.approx(0.7 + 0.31)


@pytest.mark.parametrize("table", [
    sweep_table(range(31)),
    sweep_table(drive=0.5),
    {**sweep_table(), "code": sweep_table()["code"] + 0.3},
    {name: np.concatenate([values, values[:2]]) for name, values in sweep_table().items()},
])
def test_code_swings_garbled_fails(table):
    with pytest.raises(TrimError):
        code_swings(table)


def test_read_values_known():
    values = read_values("noise\nbalance vgs=1.2 vth=0.8 tail=4e-3\n", "balance", ("vgs", "vth", "tail"))
    assert values == {"vgs": 1.2, "vth": 0.8, "tail": 4e-3}


@pytest.mark.parametrize("log", ["", "balance vgs=1.2 vth=0.8\n", "balance vgs=1.2 vth=x tail=1\n",
                                 "balance vgs=nan vth=0.8 tail=1\n"])
def test_read_values_garbled_fails(log):
    with pytest.raises(TrimError):
        read_values(log, "balance", ("vgs", "vth", "tail"))


def test_read_table_known(tmp_path):
    path = tmp_path / "balance.txt"
    path.write_text("v-sweep drive current_p current_n\n-0.1 -0.1 1e-3 3e-3\n0.1 0.1 3e-3 1e-3\n")
    table = read_table(path, ("drive", "current_p", "current_n"))
    assert list(table["drive"]) == [-0.1, 0.1]
    assert list(table["current_n"]) == [3e-3, 1e-3]


@pytest.mark.parametrize("text", [
    "v-sweep drive current_p\n-0.1 -0.1 1e-3\n0.1 0.1 3e-3\n",
    "v-sweep drive current_p current_n\n-0.1 -0.1 1e-3\n0.1 0.1 3e-3 1e-3\n",
    "v-sweep drive current_p current_n\n-0.1 -0.1 1e-3 x\n0.1 0.1 3e-3 1e-3\n",
    "v-sweep drive current_p current_n\n",
])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "balance.txt"
    path.write_text(text)
    with pytest.raises(TrimError):
        read_table(path, ("drive", "current_p", "current_n"))


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(TrimError):
        read_table(tmp_path / "absent.txt", ("drive",))


# the unrounded code point behind the whole code error
LINEAR = 0.4 + 0.005 * np.arange(32)


@pytest.mark.parametrize("code", [0.5, 7.25, 16.5, 31.0])
def test_code_point_known(code):
    assert code_point(LINEAR, 0.4 + 0.005 * code) == pytest.approx(code, abs=1e-9)


def test_code_point_ignores_a_bend_away_from_the_target():
    bent = LINEAR.copy()
    bent[28:] = bent[27]
    assert code_point(bent, 0.4 + 0.005 * 16.2) == pytest.approx(16.2, abs=1e-9)


@pytest.mark.parametrize("target", [0.39, 0.6])
def test_code_point_beyond_the_ends_fails(target):
    with pytest.raises(TrimError, match="once"):
        code_point(LINEAR, target)


def test_code_point_on_a_falling_figure_fails():
    with pytest.raises(TrimError, match="once"):
        code_point(LINEAR[::-1], 0.45)
