import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sensitivity  # noqa: E402
from almond.trim import TrimError  # noqa: E402

SWING = {15: 0.470, 16: 0.475, 17: 0.480}


def test_exact_replica_gives_no_error():
    overdrive = 0.475 / math.sqrt(2)
    assert sensitivity.analog_code_error(SWING, SWING, overdrive, overdrive) == pytest.approx(0, abs=1e-9)


def test_replica_reading_high_moves_the_code_up_by_its_share_of_an_lsb():
    overdrive = 0.475 / math.sqrt(2)
    # 5 mV of reported target is one LSB, so 2.5 mV of reported swing high is half an LSB up
    high = overdrive + 0.0025 / math.sqrt(2)
    assert sensitivity.analog_code_error(SWING, SWING, overdrive, high) == pytest.approx(0.5)
    # a swing replica that reports too much swing stops the search early
    reported = {code: value + 0.010 for code, value in SWING.items()}
    assert sensitivity.analog_code_error(SWING, reported, overdrive, overdrive) == pytest.approx(-2.0)


def test_swing_falling_with_the_code_fails():
    falling = {15: 0.480, 16: 0.475, 17: 0.470}
    with pytest.raises(TrimError):
        sensitivity.analog_code_error(falling, SWING, 0.3, 0.3)


def test_group_moves_by_the_sigma_of_its_mean():
    devices = [(f"xmrep{k}", "sg13_hv_nmos", 10.5e-6, 0.45e-6) for k in range(1, 17)] + \
              [("xmrepc", "sg13_hv_nmos", 1760e-6, 0.45e-6)]
    lines, count = sensitivity.draws(devices, "xrep", r"xmrep\d*", "vth")
    assert count == 16
    sigma = 7e-3 / math.sqrt(10.5 * 0.45) / 4
    assert lines[0] == f"alter @n.xdut.xrep.xmrep1.nsg13_hv_nmos[delvto] = {sigma:.6g}"
    assert not any("xmrepc" in line for line in lines)
    lines, _ = sensitivity.draws(devices, "xrep", r"xmrep\d*", "length")
    assert lines[-1] == f"alter @n.xdut.xrep.xmrep16.nsg13_hv_nmos[l] = {0.45e-6 + 0.75e-9:.6g}"


def test_pmos_takes_its_own_threshold_coefficient():
    lines, count = sensitivity.draws([("xmthp1", "sg13_hv_pmos", 10e-6, 2e-6)], "xrep", r"xmthp\d*", "vth")
    assert count == 1
    assert lines == [f"alter @n.xdut.xrep.xmthp1.nsg13_hv_pmos[delvto] = {4.5e-3 / math.sqrt(20):.6g}"]


def test_cells_follow_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt almond_replica A B\nxmrep1 A B A A sg13_hv_nmos w=10.5u l=0.45u ng=1\n.ends\n")
    (tmp_path / "netlist.spice").write_text(".include cells.spice\n")
    found = sensitivity.cells(tmp_path / "netlist.spice")
    assert found["almond_replica"] == [("xmrep1", "sg13_hv_nmos", pytest.approx(10.5e-6), pytest.approx(0.45e-6))]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        sensitivity.cells(tmp_path / "none.spice")
