# The trim bench's sweep transient: code order, PWL corners and the values held at each hold's end
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from almond.trim import CODES, TrimError, code_swings, held_values, hold_ends, pwl_corners, sweep_states  # noqa: E402
from trim import HOLD, RAMP, SWING_DRIVE, sweep_table  # noqa: E402


def test_sweep_states_hold_every_code_once_at_each_polarity():
    states = sweep_states(16)
    assert len(states) == 2 * CODES
    assert states[0] == (16, -1)
    assert sorted(code for code, sign in states if sign < 0) == list(range(CODES))
    assert sorted(code for code, sign in states if sign > 0) == list(range(CODES))


def test_sweep_states_move_one_code_or_one_polarity_at_a_time():
    states = sweep_states(16)
    for (code, sign), (next_code, next_sign) in zip(states, states[1:]):
        assert (abs(next_code - code), next_sign == sign) in ((1, True), (0, False))


def test_hold_ends_known():
    assert hold_ends(3, 200e-9, 2e-9) == pytest.approx([202e-9, 404e-9, 606e-9])


def test_pwl_corners_known():
    corners = pwl_corners([0, 1, 1, 0], 0, 10, 1)
    assert corners == [(0.0, 0), (11, 0), (12, 1), (33, 1), (34, 0)]


def test_pwl_corners_ramp_from_the_start_value():
    assert pwl_corners([-0.8, -0.8, 0.8], 0.01, 10, 1) == [(0.0, 0.01), (1, -0.8), (22, -0.8), (23, 0.8)]
    assert pwl_corners([0.5, 0.5], 0.5, 10, 1) == [(0.0, 0.5)]


def settling(levels, start, tau, hold=200e-9, ramp=2e-9, points=40000):
    """A first-order response to a level held after each ramp, on a fine time grid."""
    ends = hold_ends(len(levels), hold, ramp)
    time = np.linspace(0, ends[-1], points)
    value = np.full(time.size, float(start))
    previous = float(start)
    for step, level in enumerate(levels):
        begin = step * (hold + ramp)
        inside = time >= begin
        reached = previous + (level - previous) * (1 - np.exp(-(time[inside] - begin) / tau))
        value[inside] = reached
        previous = level + (previous - level) * math.exp(-(ends[step] - begin) / tau)
    return time, value


def test_held_values_known():
    levels = [1.60, 1.55, 1.70]
    time, value = settling(levels, 1.50, tau=5e-9)
    held, moved = held_values({"time": time, "gate": value}, hold_ends(3, 200e-9, 2e-9), 50e-9, ("gate",))
    assert held["gate"] == pytest.approx(levels, abs=1e-9)
    assert moved < 1e-9


def test_held_values_slow_settling_shows():
    # 150 mV steps with a 40 ns time constant, from the start of each ramp: the last 50 ns of a hold
    # still move by about 2.4 mV
    levels = [1.60, 1.45, 1.60]
    time, value = settling(levels, 1.60, tau=40e-9)
    held, moved = held_values({"time": time, "gate": value}, hold_ends(3, 200e-9, 2e-9), 50e-9, ("gate",))
    expected = 0.15 * (math.exp(-152e-9 / 40e-9) - math.exp(-202e-9 / 40e-9))
    assert moved == pytest.approx(expected, rel=0.01)
    assert held["gate"][1] == pytest.approx(1.45 + 0.15 * math.exp(-202e-9 / 40e-9), abs=1e-6)


@pytest.mark.parametrize("time, settle", [
    (np.linspace(0, 500e-9, 100), 50e-9),
    (np.linspace(0, 606e-9, 100)[::-1], 50e-9),
    (np.linspace(0, 606e-9, 100), 250e-9),
    (np.linspace(0, 606e-9, 100), 0.0),
])
def test_held_values_garbled_fails(time, settle):
    table = {"time": time, "gate": np.ones(time.size)}
    with pytest.raises(TrimError):
        held_values(table, hold_ends(3, 200e-9, 2e-9), settle, ("gate",))


def write_sweep(path, states, gate, replica, points_per_hold=20):
    ends = hold_ends(len(states), HOLD, RAMP)
    rows = []
    for step, (code, sign) in enumerate(states):
        for time in np.linspace(ends[step] - HOLD - (RAMP if step == 0 else 0), ends[step], points_per_hold):
            rows.append((time, time, gate(code, sign), replica(code, sign)))
    lines = ["time time gate replica"] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_table_pairs_codes_and_polarities(tmp_path):
    # at -0.8 the gate falls 5 mV a code, at +0.8 it rises 0.1 mV a code; the replica is read at +0.8 only
    states = sweep_states(16)
    write_sweep(tmp_path / "sweep.txt", states,
                lambda code, sign: 2.14 + 1e-4 * code if sign > 0 else 1.60 - 5e-3 * code,
                lambda code, sign: 0.40 + 4e-3 * code if sign > 0 else 9.9)
    table, moved = sweep_table(tmp_path, states)
    swings, replicas = code_swings(table, SWING_DRIVE)
    assert swings == pytest.approx([0.54 + 5.1e-3 * code for code in range(CODES)], abs=1e-9)
    assert replicas == pytest.approx([0.40 + 4e-3 * code for code in range(CODES)], abs=1e-9)
    assert moved == pytest.approx(0.0, abs=1e-12)


def test_sweep_table_without_the_file_fails(tmp_path):
    with pytest.raises(TrimError):
        sweep_table(tmp_path, sweep_states(16))


def test_sweep_table_of_a_short_run_fails(tmp_path):
    states = sweep_states(16)
    write_sweep(tmp_path / "sweep.txt", states[:40], lambda code, sign: 1.6, lambda code, sign: 0.4)
    with pytest.raises(TrimError, match="runs to"):
        sweep_table(tmp_path, states)


def test_sweep_table_without_the_operating_point_fails(tmp_path):
    states = sweep_states(16)
    write_sweep(tmp_path / "sweep.txt", states, lambda code, sign: 1.6, lambda code, sign: 0.4)
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    (tmp_path / "sweep.txt").write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(TrimError, match="starts at"):
        sweep_table(tmp_path, states)
