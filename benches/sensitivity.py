"""Sensitivity of the trim code to each matched device group, one group and one draw at a time."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim as trim_bench  # noqa: E402
from almond.trim import (  # noqa: E402
    BALANCE_READ, TrimError, balance_point, read_table, read_values, spice_number)

# The kit's hv MOS mismatch: delvto sigma A / sqrt(W L), and w and l each drawn with 3 nm per instance.
VTH_AREA = {"sg13_hv_nmos": 7e-3, "sg13_hv_pmos": 4.5e-3}
LENGTH_SIGMA = 3e-9

# name, instance path in almond_top, cell, instance names
GROUPS = [
    ("VCSEL-side device, segment 0", "xout", "almond_output_stage", r"xmp[a-z]"),
    ("VCSEL-side device, segment 1", "xout", "almond_output_stage", r"xmp1[a-z]"),
    # With both segments on, the balance of the summed currents holds segment 0 off its own balance by
    # segment 1's pair offset, so the dummy sides count there.
    ("Dummy side, segment 0", "xout", "almond_output_stage", r"xmn[a-z]"),
    ("Dummy side, segment 1", "xout", "almond_output_stage", r"xmn1[a-z]"),
    ("Segment 0 tail", "xout", "almond_output_stage", r"xmt_\d+"),
    ("Segment 1 tail", "xout", "almond_output_stage", r"xmt1_\d+"),
    ("M_REP", "xrep", "almond_replica", r"xmrep\d*"),
    ("Replica tail copy", "xrep", "almond_replica", r"xmtr\d*"),
    ("M_TH", "xrep", "almond_replica", r"xmth\d*"),
    ("M_TH source", "xrep", "almond_replica", r"xmthp\d*"),
    ("M_TH sink", "xrep", "almond_replica", r"xmths\d*"),
    ("PRE2 tail slave", "xpre2", "almond_preamp2", r"xmt(_[a-z0-9]+)?"),
    ("Swing replica tail", "xpre2", "almond_preamp2", r"xmrt(_[a-z0-9]+)?"),
    ("Swing replica device", "xpre2", "almond_preamp2", r"xmr(_[a-z0-9]+)?"),
]

# the VCSEL-side device of segment 0, whose own V_GS - V_TH is the truth
TRUTH = tuple(f"xmp{letter}" for letter in "abcdefghijkl")

DEVICE = re.compile(r"^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s+(.*)$", re.IGNORECASE)

PROBE = """\
* Almond sensitivity bench, {label}
{dut}
{pins}
{hold}
.option rshunt=1e12 reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
{alters}
{analysis}
.endc
.end
"""

BALANCE = """\
dc vin {start} {stop} {step}
""" + BALANCE_READ

POINT = """\
alter vin dc = {drive}
op
let vgs = v(xdut.g_p) - v(xdut.xout.tail)
{truth}
let replica = v(xdut.rail) - v(xdut.vovn)
echo "point vgs=$&vgs vth=$&vth replica=$&replica"
dc vcode 15 17 1 vin -0.8 0.8 1.6
let code = v(code)
let drive = v(srcp) - v(srcn)
let gate = v(xdut.g_p)
let replica = sqrt(2) * (v(xdut.rail) - v(xdut.swrep))
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata {table} code drive gate replica
"""


def cells(netlist):
    """Device lines of every subcircuit in the netlist and the files it includes: cell, then (name, model, w, l)."""
    found = {}
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        cell = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".include":
                read((path.parent / words[1].strip("'\"")).resolve())
            elif words[0].lower() == ".subckt":
                cell = words[1].lower()
                found.setdefault(cell, [])
            elif words[0].lower() == ".ends":
                cell = None
            elif cell:
                match = DEVICE.match(line)
                if match:
                    parameters = dict(re.findall(r"(\w+)=(\S+)", match.group(3)))
                    found[cell].append((match.group(1).lower(), match.group(2).lower(),
                                        spice_number(parameters["w"]), spice_number(parameters["l"])))

    read(Path(netlist).resolve())
    return found


def draws(devices, path, pattern, kind):
    """Alter lines that move every instance of a group by the group's one-sigma draw in one direction.

    A group of n equal instances moves by the instance's sigma over sqrt(n), which is the sigma of their mean.
    """
    members = [device for device in devices if re.fullmatch(pattern, device[0])]
    if not members:
        return [], 0
    share = 1 / math.sqrt(len(members))
    lines = []
    for name, model, width, length in members:
        target = f"@n.xdut.{path}.{name}.n{model}"
        if kind == "vth":
            sigma = VTH_AREA[model] / math.sqrt(width * length * 1e12)
            lines.append(f"alter {target}[delvto] = {sigma * share:.6g}")
        else:
            lines.append(f"alter {target}[l] = {length + LENGTH_SIGMA * share:.6g}")
    return lines, len(members)


def simulate(folder, name, text):
    return trim_bench.simulate(name, text, folder)


def code_error(folder, name, dut, pins, alters, around):
    """The analog code error in LSB: the replica's code less the sweep's best code, both near code 16."""
    table = f"{name}_balance.txt"
    start, stop, step = (-0.3, 0.3, "5m") if around is None else (around - 0.03, around + 0.03, "1m")
    analysis = BALANCE.format(start=start, stop=stop, step=step, table=table)
    simulate(folder, f"{name}_balance", PROBE.format(label=name, dut=dut, pins=pins, hold="", alters="\n".join(alters),
                                                     analysis=analysis))
    sweep = read_table(folder / table, ("drive", "current_p", "current_n", "sense"))
    drive = balance_point(sweep["drive"], sweep["current_p"], sweep["current_n"])
    sense = float(np.interp(drive, sweep["drive"], sweep["sense"]))

    currents = " + ".join(f"@n.xdut.xout.{device}.nsg13_hv_nmos[ids]" for device in TRUTH)
    weighted = " + ".join(f"@n.xdut.xout.{device}.nsg13_hv_nmos[ids] * @n.xdut.xout.{device}.nsg13_hv_nmos[vth]"
                          for device in TRUTH)
    truth = f"let vth = ({weighted}) / ({currents})"
    table = f"{name}_codes.txt"
    hold = f"vhold xdut.xsense.sense 0 dc {sense}"
    log = simulate(folder, f"{name}_point", PROBE.format(label=name, dut=dut, pins=pins, hold=hold,
                                                         alters="\n".join(alters),
                                                         analysis=POINT.format(drive=drive, truth=truth, table=table)))
    point = read_values(log, "point", ("vgs", "vth", "replica"))
    rows = read_table(folder / table, ("code", "drive", "gate", "replica"))
    swing, reported = {}, {}
    for code in (15, 16, 17):
        high = (np.round(rows["code"]) == code) & (rows["drive"] > 0)
        low = (np.round(rows["code"]) == code) & (rows["drive"] < 0)
        if high.sum() != 1 or low.sum() != 1:
            raise TrimError(f"{name}: code {code} has no single row at each polarity")
        swing[code] = float(rows["gate"][high][0] - rows["gate"][low][0])
        reported[code] = float(rows["replica"][high][0])
    error = analog_code_error(swing, reported, point["vgs"] - point["vth"], point["replica"])
    return error, drive, (swing[17] - swing[15]) / 2


def analog_code_error(swing, reported, overdrive, replica):
    """Code the search settles on less the sweep's best code, both unrounded, from codes 15 to 17.

    swing and reported map each code to the gate swing and to the swing replica's figure of it. The search
    stops where the reported swing is sqrt2 times the replica's overdrive; the best code is where the real
    swing is sqrt2 times the device's own.
    """
    lsb = (swing[17] - swing[15]) / 2
    lsb_reported = (reported[17] - reported[15]) / 2
    if lsb <= 0 or lsb_reported <= 0:
        raise TrimError(f"the swing does not rise with the code around code 16 ({swing}, {reported})")
    best = 16 + (math.sqrt(2) * overdrive - swing[16]) / lsb
    found = 16 + (math.sqrt(2) * replica - reported[16]) / lsb_reported
    return found - best


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    dut = trim_bench.DUT.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT)
    pins = trim_bench.PINS.format()
    devices = cells(netlist)

    try:
        nominal, drive, lsb = code_error(folder, "nominal", dut, pins, [], None)
        print(f"nominal_error_lsb = {nominal:.4f}")
        print(f"lsb_mv = {1000 * lsb:.4f}")
        total = 0.0
        # --at groups=0 runs the nominal point alone, for the systematic error across currents
        groups = GROUPS if float(os.environ.get("SIGNOFF_GROUPS", "1")) else []
        for label, path, cell, pattern in groups:
            key = re.sub(r"\W+", "_", label.lower()).strip("_")
            for kind in ("vth", "length"):
                alters, count = draws(devices.get(cell, []), path, pattern, kind)
                if not count:
                    continue
                error, _, _ = code_error(folder, f"{key}_{kind}", dut, pins, alters, drive)
                shift = error - nominal
                total += shift ** 2
                print(f"{key}_{kind}_lsb = {shift:.4f}")
            print(f"{key}_instances = {count}")
        print(f"total_lsb = {math.sqrt(total):.4f}")
    except TrimError as error:
        sys.exit(f"sensitivity: {error}")


if __name__ == "__main__":
    main()
