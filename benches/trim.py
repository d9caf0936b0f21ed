"""Trim bench: the 32-code DC sweep against the output device's overdrive, then the calibration transient."""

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

from almond.trim import CODES, TrimError, balance_point, best_code, code_error, code_swings, read_table, read_values  # noqa: E402

SETTLED_NS = 3550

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
let drive = v(srcp) - v(srcn)
let current_p = i(vsensep)
let current_n = i(vsensen)
let sense = v(xdut.xsense.sense)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata balance.txt drive current_p current_n sense
.endc
.end
"""

SWEEP = """\
* Almond trim bench, the balance point and the DC sweep of the 32 codes
{dut}
{pins}
* bench-owned reference of one segment's VCSEL-side device, at that device's node voltages, without mismatch
erefd refd 0 outp 0 1
erefg refg 0 xdut.g_p 0 1
erefs refs 0 xdut.xout.tail 0 1
xref refd refg refs 0 sg13_hv_nmos w=126u l=0.45u ng=12 mm_ok=0 as=27.09p ad=23.94p ps=152.16u pd=130.56u

* M_REP's current from a copy at its node voltages, since the drawn replica has no device to probe. Under
* mismatch the figure also carries M_REP's own offset.
erepd repd 0 xdut.drep 0 1
erepg repg 0 xdut.rail 0 1
ereps reps 0 xdut.trep 0 1
xrepref repd repg reps 0 sg13_hv_nmos w=21u l=0.45u ng=2 mm_ok=0 as=7.14p ad=3.99p ps=43.36u pd=21.76u

* The sense filter holds the VCSEL-side drain's balanced level through a symbol, so the sweep holds it too.
vhold xdut.xsense.sense 0 dc {sense}

* A 1 Tohm shunt on every node. Without it the rsil models' internal nodes left singular matrices at
* most sweep points, and the sweep took four times as long.
.option rshunt=1e12

.control
set num_threads=1
alter vin dc = {balance}
op
let vgs = v(xdut.g_p) - v(xdut.xout.tail)
let vth = @n.xref.nsg13_hv_nmos[vth]
let tail = i(vsensep) + i(vsensen)
let imbalance = i(vsensep) - i(vsensen)
let gate_split = v(xdut.g_p) - v(xdut.g_n)
let vds_out = v(outp) - v(xdut.xout.tail)
let vds_rep = v(xdut.drep) - v(xdut.trep)
let vds_th = v(xdut.dth) - v(xdut.trep)
let rep = @n.xrepref.nsg13_hv_nmos[ids]
let replica = v(xdut.rail) - v(xdut.vovn)
let segments = v(segments)
echo "balance segments=$&segments replica=$&replica vgs=$&vgs vth=$&vth tail=$&tail imbalance=$&imbalance gate_split=$&gate_split vds_out=$&vds_out vds_rep=$&vds_rep vds_th=$&vds_th rep=$&rep"

* every code at one polarity, then at the other, each point starting from the last
dc vcode 0 31 1 vin -0.8 0.8 1.6
let code = v(code)
let drive = v(srcp) - v(srcn)
let gate = v(xdut.g_p)
let replica = sqrt(2) * (v(xdut.rail) - v(xdut.swrep))
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sweep.txt code drive gate replica
.endc
.end
"""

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
    dut = DUT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
    try:
        figures = measure(folder, dut)
    except TrimError as error:
        sys.exit(f"trim: {error}")
    for name, value in figures:
        print(f"{name} = {value}")

    # sanity: the sweep must reach the target's neighbourhood at mid-scale
    ratio = dict(figures)["swing_code15_ratio"]
    if float(ratio) < 0.8:
        sys.exit(f"trim: swing at code 15 is only {ratio} of sqrt2 V_OV, so the sweep saw no real swing")


def measure(folder, dut):
    pins = PINS.format()

    # balance: equal drain currents, found by the floating data source
    simulate("balance", BALANCE.format(dut=dut, pins=pins), folder)
    sweep = read_table(folder / "balance.txt", ("drive", "current_p", "current_n", "sense"))
    drive = balance_point(sweep["drive"], sweep["current_p"], sweep["current_n"])
    sense = float(np.interp(drive, sweep["drive"], sweep["sense"]))

    # overdrive at balance, then both polarities of every code
    log = simulate("sweep", SWEEP.format(dut=dut, pins=pins, balance=drive, sense=sense), folder)
    point = read_values(log, "balance", ("replica", "vgs", "vth", "tail", "imbalance", "gate_split", "vds_out", "vds_rep", "vds_th", "rep", "segments"))
    swings, replicas = code_swings(read_table(folder / "sweep.txt", ("code", "drive", "gate", "replica")))

    overdrive = point["vgs"] - point["vth"]
    target = math.sqrt(2) * overdrive
    best = best_code(swings, target)
    lsb = (swings[-1] - swings[0]) / (CODES - 1)
    if lsb <= 0:
        raise TrimError(f"the swing does not rise with the code ({swings[0]:.4f} V at 0, {swings[-1]:.4f} V at 31)")

    # calibration; signoff fills in $ROOT only in its own decks
    logic = (ROOT / "benches/include/calibration.sp").read_text().replace("$ROOT", str(ROOT))
    log = simulate("calibration", CALIBRATION.format(dut=dut, logic=logic, settled=SETTLED_NS), folder)
    calibrated = read_values(log, "calibrated", ("code", "done"))
    if calibrated["done"] != 1:
        raise TrimError("calibration had not finished when the run ended")
    error = code_error(int(calibrated["code"]), best)

    figures = [
        ("balance_drive_mv", f"{1000 * drive:.3f}"),
        ("balance_error_pct", f"{100 * point['imbalance'] / point['tail']:.4f}"),
        ("gate_split_mv", f"{1000 * point['gate_split']:.3f}"),
        ("vds_out_v", f"{point['vds_out']:.4f}"),
        ("vds_rep_v", f"{point['vds_rep']:.4f}"),
        ("vds_th_v", f"{point['vds_th']:.4f}"),
        ("vds_rep_error_mv", f"{1000 * (point['vds_rep'] - point['vds_out']):.1f}"),
        ("vds_th_error_mv", f"{1000 * (point['vds_th'] - point['vds_out']):.1f}"),
        ("v_ov_mv", f"{1000 * overdrive:.3f}"),
        ("replica_v_ov_mv", f"{1000 * point['replica']:.3f}"),
        ("replica_error_pct", f"{100 * (point['replica'] / overdrive - 1):.3f}"),
        ("target_swing_mv", f"{1000 * target:.3f}"),
    ]
    for code in range(CODES):
        figures.append((f"swing_code{code}_mv", f"{1000 * swings[code]:.3f}"))
        figures.append((f"replica_code{code}_mv", f"{1000 * replicas[code]:.3f}"))
    figures += [
        ("lsb_mv", f"{1000 * lsb:.4f}"),
        ("swing_replica_error_lsb", f"{max(abs(r - s) for r, s in zip(replicas, swings)) / lsb:.3f}"),
        ("rep_current_error_pct", f"{100 * (point['rep'] / (point['tail'] / (12 * point['segments'])) - 1):.3f}"),
        ("best_code", f"{best}"),
        ("final_code", f"{int(calibrated['code'])}"),
        ("code_error_signed_lsb", f"{error}"),
        ("code_error_lsb", f"{abs(error)}"),
        ("swing_code15_ratio", f"{swings[15] / target:.4f}"),
    ]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("simulation_cpu_s", f"{children.ru_utime + children.ru_stime:.1f}"))
    return figures


if __name__ == "__main__":
    main()
