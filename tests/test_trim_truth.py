# The trim bench's truth: the output device's own V_GS - V_TH, read from its instances
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from almond.trim import (  # noqa: E402
    OUTPUT_NETS, REPLICA_NETS, TrimError, devices_on, overdrive, read_values, spice_number, subcircuit_devices,
)
from trim import probes  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

NETLIST = """\
* two cells, as the simulated netlist holds them
.subckt almond_output_stage OUT_P OUT_N G_P G_N VSS
xmpa OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpb TAIL G_P OUT_P VSS sg13_hv_nmos w=10.5u l=0.45u ng=1
+ as=2.257p ad=1.995p ps=12.68u pd=10.88u
XMPC out_p g_p tail vss sg13_hv_nmos w=21u l=0.45u ng=2 $ fingers joined
xmn OUT_N G_N TAIL VSS sg13_hv_nmos w=31.5u l=0.45u ng=3
xmp1a OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1
* xmpz OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1
xcap G_P VSS cap_cmim w=10u l=10u
.ends almond_output_stage

.subckt almond_replica RAIL TREP DREP VSS
xmrep1 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1
xmrep2 TREP RAIL DREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1
xmrepc VDD VCG DREP VSS sg13_hv_nmos w=220u l=0.45u ng=22
.ends almond_replica
"""


def test_output_device_found_by_its_nets():
    stage = subcircuit_devices(NETLIST, "almond_output_stage")
    assert devices_on(stage, *OUTPUT_NETS) == ["xmpa", "xmpb", "xmpc"]
    assert [stage[name].width for name in ("xmpa", "xmpb", "xmpc")] == pytest.approx([10.5e-6, 10.5e-6, 21e-6])
    assert stage["xmpb"].nodes == ("tail", "g_p", "out_p", "vss")


def test_replica_found_by_its_nets():
    replica = subcircuit_devices(NETLIST, "almond_replica")
    assert devices_on(replica, *REPLICA_NETS) == ["xmrep1", "xmrep2"]


def test_no_device_on_other_nets():
    stage = subcircuit_devices(NETLIST, "almond_output_stage")
    assert devices_on(stage, "out_p", "g_p", "tail2") == []


@pytest.mark.parametrize("text", [NETLIST.replace(".ends almond_output_stage", ""), "* empty\n"])
def test_missing_subcircuit_fails(text):
    with pytest.raises(TrimError):
        subcircuit_devices(text, "almond_output_stage")


def test_device_without_width_fails():
    stage = subcircuit_devices(NETLIST.replace("xmpa OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u",
                                               "xmpa OUT_P G_P TAIL VSS sg13_hv_nmos"), "almond_output_stage")
    with pytest.raises(TrimError, match="xmpa"):
        devices_on(stage, *OUTPUT_NETS)


@pytest.mark.parametrize("text, value", [("10.5u", 10.5e-6), ("2", 2.0), ("3meg", 3e6), ("2m", 2e-3),
                                         ("1.2e-6", 1.2e-6), ("4.32p", 4.32e-12)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["u", "w=1u", "", "1..2u"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(TrimError):
        spice_number(text)


def test_overdrive_of_equal_instances():
    assert overdrive(1.10, [0.77, 0.77, 0.77], [1e-3, 1e-3, 1e-3]) == pytest.approx(0.33)


def test_overdrive_moves_by_a_shift_of_every_instance():
    base = overdrive(1.10, [0.770, 0.772, 0.768], [1.0e-3, 0.9e-3, 1.1e-3])
    shifted = overdrive(1.10, [0.775, 0.777, 0.773], [1.0e-3, 0.9e-3, 1.1e-3])
    assert shifted - base == pytest.approx(-0.005, abs=1e-12)


def test_overdrive_weights_by_current_in_either_order():
    # 3 mA at 0.76 V and 1 mA at 0.80 V: the mean is 0.77 V, not the plain 0.78 V
    assert overdrive(1.1, [0.76, 0.80], [3e-3, 1e-3]) == pytest.approx(0.33)
    assert overdrive(1.1, [0.80, 0.76], [1e-3, 3e-3]) == pytest.approx(0.33)


@pytest.mark.parametrize("thresholds, currents", [
    ([], []),
    ([0.77, 0.77], [1e-3]),
    ([0.77, np.nan], [1e-3, 1e-3]),
    ([0.77, 0.77], [1e-3, 0.0]),
    ([0.77, 0.77], [1e-3, -1e-3]),
])
def test_overdrive_garbled_fails(thresholds, currents):
    with pytest.raises(TrimError):
        overdrive(1.1, thresholds, currents)


def test_probes_name_every_instance():
    saves, lines, fields = probes(["xmpa", "xmpb"], ["xmrep1", "xmrep2"])
    assert "save @n.xdut.xout.xmpb.nsg13_hv_nmos[vth]" in saves.splitlines()
    assert "let ids_xmpa = @n.xdut.xout.xmpa.nsg13_hv_nmos[ids][0]" in lines.splitlines()
    assert "let rep = @n.xdut.xrep.xmrep1.nsg13_hv_nmos[ids][0] + @n.xdut.xrep.xmrep2.nsg13_hv_nmos[ids][0]" in lines
    assert fields.split() == ["vth_xmpa=$&vth_xmpa", "ids_xmpa=$&ids_xmpa", "vth_xmpb=$&vth_xmpb",
                              "ids_xmpb=$&ids_xmpb", "rep=$&rep"]


def test_probes_fall_back_on_the_copy():
    saves, lines, _ = probes(["xmpa"], [])
    assert "save @n.xrepref.nsg13_hv_nmos[ids]" in saves.splitlines()
    assert "let rep = @n.xrepref.nsg13_hv_nmos[ids][0]" in lines.splitlines()


STAGE = """\
.subckt almond_output_stage OUT_P G_P TAIL VSS
xmpa OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpb TAIL G_P OUT_P VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=2.257p ps=10.88u pd=12.68u
xmpc OUT_P G_P TAIL VSS sg13_hv_nmos w=21u l=0.45u ng=2 as=4.514p ad=3.99p ps=25.36u pd=21.76u
.ends almond_output_stage
"""

DECK = """\
* planted threshold shift on the output device's instances
.lib {pdk}/models/cornerMOShv.lib mos_tt
.include {netlist}
.subckt top OUT_P G_P TAIL VSS
xout OUT_P G_P TAIL VSS almond_output_stage
.ends top
vd outp 0 1.0
vg g_p 0 1.2
vt tail 0 0.1
xdut outp g_p tail 0 top
.control
save v(g_p) v(tail)
{saves}
{shifts}
tran 1n 2n
let vgs = v(g_p)[0] - v(tail)[0]
{lines}
echo "balance vgs=$&vgs {fields}"
.endc
.end
"""


def planted(folder, shifts):
    """The truth from one short run of the bench's probes, with delvto planted on some instances."""
    folder.mkdir()
    (folder / "cells.spice").write_text(STAGE)
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {PDK}/osdi/psp103.osdi\n")
    names = devices_on(subcircuit_devices(STAGE, "almond_output_stage"), *OUTPUT_NETS)
    assert names == ["xmpa", "xmpb", "xmpc"]
    saves, lines, fields = probes(names, ["xmrep1"])
    saves = "\n".join(line for line in saves.splitlines() if "xrep" not in line)
    lines = "\n".join(line for line in lines.splitlines() if not line.startswith("let rep"))
    fields = " ".join(field for field in fields.split() if not field.startswith("rep="))
    alters = "\n".join(f"alter @n.xdut.xout.{name}.nsg13_hv_nmos[delvto] = {shift}" for name, shift in shifts.items())
    deck = folder / "planted.sp"
    deck.write_text(DECK.format(pdk=PDK, netlist=folder / "cells.spice", saves=saves, shifts=alters, lines=lines,
                                fields=fields))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    point = read_values(done.stdout, "balance", ["vgs"] + [f"{quantity}_{name}" for name in names
                                                           for quantity in ("vth", "ids")])
    assert point["vgs"] == pytest.approx(1.1)
    thresholds = [point[f"vth_{name}"] for name in names]
    currents = [point[f"ids_{name}"] for name in names]
    return overdrive(point["vgs"], thresholds, currents), thresholds, currents


def test_planted_threshold_shift_moves_the_truth(tmp_path):
    base, thresholds, currents = planted(tmp_path / "base", {})
    assert max(thresholds) - min(thresholds) < 1e-9
    assert currents[1] == pytest.approx(currents[0], rel=1e-6)
    assert currents[2] == pytest.approx(2 * currents[0], rel=0.02)

    every, _, _ = planted(tmp_path / "every", {"xmpa": 0.004, "xmpb": 0.004, "xmpc": 0.004})
    assert every - base == pytest.approx(-0.004, abs=1e-6)

    # xmpc carries half the current, so 6 mV on it alone moves the truth by a little under 3 mV
    one, thresholds, currents = planted(tmp_path / "one", {"xmpc": 0.006})
    assert thresholds[2] - thresholds[0] == pytest.approx(0.006, abs=1e-6)
    assert one - base == pytest.approx(-0.006 * currents[2] / sum(currents), abs=1e-6)
    assert -0.0031 < one - base < -0.0026
