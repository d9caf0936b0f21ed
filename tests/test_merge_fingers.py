import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import merge  # noqa: E402

NETLIST = """\
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=0.45u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.5u pre_layout=0
X3 A VSS cap_cmim l=5u w=5u
Cw0 A B 1e-15
.ends cell
"""


def test_fingers_join_with_their_diffusions_in_order():
    text, devices = merge(NETLIST.splitlines())
    assert devices == 2
    joined = [line for line in text if line.startswith("X0 ")]
    # X1 is X0 turned round, so its source area counts as drain area
    assert joined == ["X0 A G B VSS sg13_hv_nmos w=20u l=0.45u ng=2 ad=6p as=5p pd=16u ps=14u pre_layout=0"]
    assert any(line.startswith("X2 ") and "l=0.5u" in line and "ng=1" in line for line in text)
    assert "X3 A VSS cap_cmim l=5u w=5u" in text
    assert "Cw0 A B 1e-15" in text
    assert not any(line.startswith("X1 ") for line in text)


def test_unknown_parameter_fails():
    with pytest.raises(SystemExit):
        merge(["X0 A G B VSS sg13_hv_nmos w=10u l=0.45u m=2"])


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


SCHEMATIC = """\
.subckt cell A B G VSS
xma A G B VSS sg13_hv_nmos w=10u l=0.45u ng=1
xmb A G B VSS sg13_hv_nmos w=10u l=0.45u ng=1
xmc A G B VSS sg13_hv_nmos w=10u l=0.5u ng=1
.ends cell
"""


def test_fingers_are_dealt_to_the_schematic_instances_and_named():
    text, devices = merge(NETLIST.splitlines(), SCHEMATIC.splitlines())
    assert devices == 3
    assert "xma A G B VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1p as=2p pd=4u ps=6u pre_layout=0" in text
    # the second finger is drawn the other way round
    assert "xmb A G B VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=5p as=3p pd=12u ps=8u pre_layout=0" in text
    assert any(line.startswith("xmc ") and "l=0.5u" in line for line in text)
    assert not any(line.startswith("X0 ") or line.startswith("X2 ") for line in text)


def test_finger_count_that_differs_from_the_schematic_fails():
    schematic = SCHEMATIC.replace("xmb A G B VSS sg13_hv_nmos w=10u l=0.45u ng=1", "xmb A G B VSS sg13_hv_nmos w=20u l=0.45u ng=2")
    with pytest.raises(SystemExit, match="fingers drawn"):
        merge(NETLIST.splitlines(), schematic.splitlines())


def test_width_that_differs_from_the_schematic_fails():
    schematic = SCHEMATIC.replace("xmb A G B VSS sg13_hv_nmos w=10u", "xmb A G B VSS sg13_hv_nmos w=12u")
    with pytest.raises(SystemExit, match="wide as drawn"):
        merge(NETLIST.splitlines(), schematic.splitlines())


def test_schematic_device_with_no_drawn_fingers_fails():
    schematic = SCHEMATIC.replace(".ends", "xmd A G VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1\n.ends")
    with pytest.raises(SystemExit, match="no drawn fingers"):
        merge(NETLIST.splitlines(), schematic.splitlines())
