"""Trim bench: the settled gate swing of the 32 codes against the output device's overdrive, then the calibration."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from almond.trim import (  # noqa: E402
    BALANCE_READ, CODES, OUTPUT_NETS, REPLICA_NETS, TrimError, balance_point, best_code, bit_of, code_error,
    code_point, code_swings, devices_on, held_values, hold_ends, overdrive, pwl_corners, read_table, read_values,
    subcircuit_devices, sweep_states,
)

SETTLED_NS = 3550

# sweep transient, each code held 200 ns after a 2 ns step
HOLD = 200e-9
RAMP = 2e-9
SETTLE = 50e-9
MAX_STEP = 20e-9
MOST_SETTLING_LSB = 0.05
SWING_DRIVE = 0.8
BALANCE_CODE = 16
COPY_WIDTH = 21e-6
DATA_SOURCE = "vin srcp srcn dc 0"

OUTPUT_STAGE = "xdut.xout"
REPLICA = "xdut.xrep"

DUT = """\
.include {header}
.include {netlist}
.include {root}/circuits/almond_top.sp
.include {root}/benches/include/vcsel.sp
.include {root}/benches/include/range.sp

vdd vdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
ibias vdd ibias 50u
imset vdd imset {{imod/100}}
vld vld 0 {{vdd}}
.include {root}/benches/include/outputs.sp

* floating DC data source, 50 ohm each side
vin srcp srcn dc 0
rsrcp srcp dinp 50
rsrcn srcn dinn 50

xdut vdd 0 dvdd dinp dinn outp outn imset ibias trim0 trim1 trim2 trim3 trim4 done cmp_clk cmp_out range0 range1 almond_top

* active output segments, for the replica's current check
vsegments segments 0 {{range_code > 0 ? 2 : 1}}
"""

BALANCE = """\
* Almond trim bench, balance sweep of the output pair at mid-scale
{dut}
{pins}
.control
set num_threads=1
dc vin -0.3 0.3 5m
""" + BALANCE_READ.replace("{table}", "balance.txt") + """\
.endc
.end
"""

SWEEP = """\
* Almond trim bench, the balance point and the 32 codes at both polarities
{dut}
{pins}
{replica_copy}
* The sense filter holds the VCSEL-side drain's balanced level through a symbol, so the sweep holds it too.
vhold xdut.xsense.sense 0 dc {sense}

* A 1 Tohm shunt on every node. Without it the rsil models' internal nodes left singular matrices at
* most sweep points, and the sweep took four times as long.
.option rshunt=1e12

.control
set num_threads=1

* The codes step in a transient and not in a DC sweep. Each code flips a level shifter's latch, where
* Newton from the last point failed and ngspice fell back on gmin stepping from zero, 2 to 5 s a point.
* The transient's operating point is the balance point, so the probes read its first sample.
save v(xdut.g_p) v(xdut.g_n) v(xdut.xout.tail) v(outp) v(xdut.drep) v(xdut.trep) v(xdut.dth) v(xdut.rail)
save v(xdut.vovn) v(xdut.swrep) v(segments) i(vsensep) i(vsensen)
{saves}
tran 1n {stop} 0 {step}

let vgs = v(xdut.g_p)[0] - v(xdut.xout.tail)[0]
{probes}
let tail = i(vsensep)[0] + i(vsensen)[0]
let imbalance = i(vsensep)[0] - i(vsensen)[0]
let gate_split = v(xdut.g_p)[0] - v(xdut.g_n)[0]
let vds_out = v(outp)[0] - v(xdut.xout.tail)[0]
let vds_rep = v(xdut.drep)[0] - v(xdut.trep)[0]
let vds_th = v(xdut.dth)[0] - v(xdut.trep)[0]
let replica = v(xdut.rail)[0] - v(xdut.vovn)[0]
let segments = v(segments)[0]
echo "balance segments=$&segments replica=$&replica vgs=$&vgs tail=$&tail imbalance=$&imbalance gate_split=$&gate_split vds_out=$&vds_out vds_rep=$&vds_rep vds_th=$&vds_th {echoes}"

let gate = v(xdut.g_p)
let replica = sqrt(2) * (v(xdut.rail) - v(xdut.swrep))
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sweep.txt gate replica
.endc
.end
"""

# The model and sensitivity benches sweep VCODE through these pins.
PINS = """\
* logic pins through 1k, the code from VCODE (16 for the balance point) and DONE high
vcode code 0 dc 16
btrim0 trim0_source 0 v={{dvdd}} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
btrim1 trim1_source 0 v={{dvdd}} * (floor((v(code) + 0.5) / 2) - 2 * floor(floor((v(code) + 0.5) / 2) / 2))
btrim2 trim2_source 0 v={{dvdd}} * (floor((v(code) + 0.5) / 4) - 2 * floor(floor((v(code) + 0.5) / 4) / 2))
btrim3 trim3_source 0 v={{dvdd}} * (floor((v(code) + 0.5) / 8) - 2 * floor(floor((v(code) + 0.5) / 8) / 2))
btrim4 trim4_source 0 v={{dvdd}} * (floor((v(code) + 0.5) / 16) - 2 * floor(floor((v(code) + 0.5) / 16) / 2))
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
vdone done_source 0 {{dvdd}}
rdone done_source done 1k
rclk cmp_clk 0 1k
"""

REPLICA_COPY = """\
* M_REP's current from a copy at its node voltages, since the netlist has no device on M_REP's nets
erepd repd 0 xdut.drep 0 1
erepg repg 0 xdut.rail 0 1
ereps reps 0 xdut.trep 0 1
xrepref repd repg reps 0 sg13_hv_nmos w={width}u l=0.45u ng=2 mm_ok=0 as=7.14p ad=3.99p ps=43.36u pd=21.76u
"""


def stepped_pins(states):
    """Logic pins through 1k, code 16 at the operating point and DONE high, then the sweep's codes in turn."""
    lines = ["* logic pins through 1k, code 16 at the operating point and DONE high, then the sweep's codes"]
    for bit in range(5):
        start = bit_of(BALANCE_CODE, bit)
        levels = [bit_of(code, bit) for code, _ in states]
        corners = pwl_text(pwl_corners(levels, start, HOLD, RAMP), "{{dvdd * {}}}")
        lines += [f"vtrim{bit} trim{bit}_source 0 dc {{dvdd * {start}}} pwl({corners})",
                  f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    lines += ["vdone done_source 0 {dvdd}", "rdone done_source done 1k", "rclk cmp_clk 0 1k"]
    return "\n".join(lines) + "\n"


def pwl_text(corners, level="{}"):
    return " ".join(f"{1e9 * time:.6g}n " + level.format(value) for time, value in corners)


def probes(output_devices, replica_devices):
    """Saves, control lines and echo fields for the output device's instances and M_REP's."""
    saves, lines, fields = [], [], []
    for name in output_devices:
        for quantity in ("vth", "ids"):
            vector = f"@n.{OUTPUT_STAGE}.{name}.nsg13_hv_nmos[{quantity}]"
            saves.append(vector)
            lines.append(f"let {quantity}_{name} = {vector}[0]")
            fields.append(f"{quantity}_{name}=$&{quantity}_{name}")
    replica = [f"@n.{REPLICA}.{name}.nsg13_hv_nmos[ids]" for name in replica_devices]
    replica = replica or ["@n.xrepref.nsg13_hv_nmos[ids]"]
    saves += replica
    lines.append("let rep = " + " + ".join(f"{vector}[0]" for vector in replica))
    fields.append("rep=$&rep")
    return "\n".join(f"save {vector}" for vector in saves), "\n".join(lines), " ".join(fields)


CALIBRATION = """\
* Almond trim bench, calibration transient with idle data
{dut}
.param release=120n rearm=1 rerelease=2
{logic}

.control
set num_threads=1
save v(dvdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(done)
tran 1n {settled}n 0 10n
let half = v(dvdd)[0] / 2
let last = length(time) - 1
let code = 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half) + 4*(v(trim2)[last] gt half)
let code = code + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let finished = v(done)[last] gt half
echo "calibrated code=$&code done=$&finished"
.endc
.end
"""

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed to load|cannot open")


def simulate(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        raise TrimError(f"ngspice failed in {name}, see {folder / (name + '.log')}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    dut = DUT.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT)
    try:
        figures = measure(folder, dut, netlist.read_text())
    except (TrimError, OSError) as error:
        sys.exit(f"trim: {error}")
    for name, value in figures:
        print(f"{name} = {value}")

    # sanity: the sweep must reach the target's neighbourhood at mid-scale
    ratio = dict(figures)["swing_code15_ratio"]
    if float(ratio) < 0.8:
        sys.exit(f"trim: swing at code 15 is only {ratio} of sqrt2 V_OV, so the sweep saw no real swing")


def sweep_table(folder, states):
    """The sweep's rows of code, drive, gate and replica at the end of each hold, and their largest late move."""
    table = read_table(folder / "sweep.txt", ("time", "gate", "replica"))
    held, settling = held_values(table, hold_ends(len(states), HOLD, RAMP), SETTLE)
    rows = {
        "code": np.array([code for code, _ in states]),
        "drive": np.array([sign * SWING_DRIVE for _, sign in states]),
        "gate": held["gate"],
        "replica": held["replica"],
    }
    return rows, settling


def measure(folder, dut, netlist):
    # the output device's instances and M_REP's, by their nets in the simulated netlist
    stage = subcircuit_devices(netlist, "almond_output_stage")
    output_devices = devices_on(stage, *OUTPUT_NETS)
    if not output_devices:
        raise TrimError(f"netlist: almond_output_stage has no device on {', '.join(OUTPUT_NETS)}")
    output_width = sum(stage[name].width for name in output_devices)
    replica = subcircuit_devices(netlist, "almond_replica")
    replica_devices = devices_on(replica, *REPLICA_NETS)
    replica_width = sum(replica[name].width for name in replica_devices) if replica_devices else COPY_WIDTH

    # balance: equal drain currents, found by the floating data source
    simulate("balance", BALANCE.format(dut=dut, pins=PINS.format()), folder)
    sweep = read_table(folder / "balance.txt", ("drive", "current_p", "current_n", "sense"))
    drive = balance_point(sweep["drive"], sweep["current_p"], sweep["current_n"])
    sense = float(np.interp(drive, sweep["drive"], sweep["sense"]))

    # overdrive at balance, then both polarities of every code
    states = sweep_states(BALANCE_CODE)
    source = pwl_corners([sign * SWING_DRIVE for _, sign in states], drive, HOLD, RAMP)
    saves, probe_lines, probe_fields = probes(output_devices, replica_devices)
    copy = "" if replica_devices else REPLICA_COPY.format(width=f"{1e6 * COPY_WIDTH:g}")
    stop = hold_ends(len(states), HOLD, RAMP)[-1]
    if DATA_SOURCE not in dut:
        raise TrimError(f"the bench circuit has no line {DATA_SOURCE!r} to step")
    stepped = dut.replace(DATA_SOURCE, f"vin srcp srcn dc {drive:.9g} pwl({pwl_text(source, '{:.9g}')})")
    deck = SWEEP.format(dut=stepped, pins=stepped_pins(states), sense=sense, saves=saves, probes=probe_lines,
                        echoes=probe_fields, replica_copy=copy, stop=f"{1e9 * stop:.6g}n",
                        step=f"{1e9 * MAX_STEP:.6g}n")
    log = simulate("sweep", deck, folder)
    instances = [f"{quantity}_{name}" for name in output_devices for quantity in ("vth", "ids")]
    point = read_values(log, "balance", ("replica", "vgs", "tail", "imbalance", "gate_split", "vds_out", "vds_rep",
                                         "vds_th", "rep", "segments", *instances))
    table, settling = sweep_table(folder, states)
    swings, replicas = code_swings(table, SWING_DRIVE)

    thresholds = [point[f"vth_{name}"] for name in output_devices]
    currents = [point[f"ids_{name}"] for name in output_devices]
    truth = overdrive(point["vgs"], thresholds, currents)
    target = math.sqrt(2) * truth
    best = best_code(swings, target)
    lsb = (swings[-1] - swings[0]) / (CODES - 1)
    if lsb <= 0:
        raise TrimError(f"the swing does not rise with the code ({swings[0]:.4f} V at 0, {swings[-1]:.4f} V at 31)")
    if settling / lsb > MOST_SETTLING_LSB:
        raise TrimError(f"the sweep moved {settling / lsb:.3f} LSB over the last {1e9 * SETTLE:.0f} ns of a hold, "
                        f"more than {MOST_SETTLING_LSB}, so it had not settled")

    # calibration; signoff fills in $ROOT only in its own decks
    logic = (ROOT / "benches/include/calibration.sp").read_text().replace("$ROOT", str(ROOT))
    log = simulate("calibration", CALIBRATION.format(dut=dut, logic=logic, settled=SETTLED_NS), folder)
    calibrated = read_values(log, "calibrated", ("code", "done"))
    if calibrated["done"] != 1:
        raise TrimError("calibration had not finished when the run ended")
    error = code_error(int(calibrated["code"]), best)

    # The same error before rounding: where the swing replica's figure meets sqrt2 times the replica's overdrive,
    # which the comparator judges, less where the real swing meets sqrt2 times the device's own. It leaves out
    # the comparator's offset, which the calibration above includes.
    best_point = code_point(swings, target)
    search_point = code_point(replicas, math.sqrt(2) * point["replica"])

    # M_REP's current density against the VCSEL-side device's at balance
    replica_density = point["rep"] / replica_width
    output_density = point["tail"] / (2 * point["segments"]) / output_width

    figures = [
        ("balance_drive_mv", f"{1000 * drive:.3f}"),
        ("balance_error_pct", f"{100 * point['imbalance'] / point['tail']:.4f}"),
        ("gate_split_mv", f"{1000 * point['gate_split']:.3f}"),
        ("vds_out_v", f"{point['vds_out']:.4f}"),
        ("vds_rep_v", f"{point['vds_rep']:.4f}"),
        ("vds_th_v", f"{point['vds_th']:.4f}"),
        ("vds_rep_error_mv", f"{1000 * (point['vds_rep'] - point['vds_out']):.1f}"),
        ("vds_th_error_mv", f"{1000 * (point['vds_th'] - point['vds_out']):.1f}"),
        ("v_ov_mv", f"{1000 * truth:.3f}"),
        ("vth_spread_mv", f"{1000 * (max(thresholds) - min(thresholds)):.3f}"),
        ("replica_v_ov_mv", f"{1000 * point['replica']:.3f}"),
        ("replica_error_pct", f"{100 * (point['replica'] / truth - 1):.3f}"),
        ("target_swing_mv", f"{1000 * target:.3f}"),
    ]
    for code in range(CODES):
        figures.append((f"swing_code{code}_mv", f"{1000 * swings[code]:.3f}"))
        figures.append((f"replica_code{code}_mv", f"{1000 * replicas[code]:.3f}"))
    figures += [
        ("lsb_mv", f"{1000 * lsb:.4f}"),
        ("sweep_settling_lsb", f"{settling / lsb:.4f}"),
        ("swing_replica_error_lsb", f"{max(abs(r - s) for r, s in zip(replicas, swings)) / lsb:.3f}"),
        ("rep_current_error_pct", f"{100 * (replica_density / output_density - 1):.3f}"),
        ("output_instances", f"{len(output_devices)}"),
        ("rep_instances", f"{len(replica_devices)}"),
        ("best_code", f"{best}"),
        ("final_code", f"{int(calibrated['code'])}"),
        ("code_error_signed_lsb", f"{error}"),
        ("code_error_lsb", f"{abs(error)}"),
        ("best_point", f"{best_point:.4f}"),
        ("search_point", f"{search_point:.4f}"),
        ("analog_error_lsb", f"{search_point - best_point:.4f}"),
        ("swing_code15_ratio", f"{swings[15] / target:.4f}"),
    ]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("simulation_cpu_s", f"{children.ru_utime + children.ru_stime:.1f}"))
    return figures


if __name__ == "__main__":
    main()
