"""Trim bench: the 32-code DC sweep against the output device's overdrive, then the calibration transient."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
SETTLED_NS = 3550

DUT = """\
.include {header}
.include {netlist}
.include {root}/circuits/almond_top.sp
.include {root}/benches/include/vcsel.sp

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

xdut vdd 0 dvdd dinp dinn outp outn imset ibias trim0 trim1 trim2 trim3 trim4 done cmp_clk cmp_out almond_top
"""

SWEEP = """\
* Almond trim bench, DC sweep of the 32 codes
{dut}
* logic pins through 1k
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 {{dvdd}}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
vdone done_source 0 {{dvdd}}
rdone done_source done 1k
rclk cmp_clk 0 1k

* bench-owned reference of the output device, at the VCSEL-side device's node voltages, without mismatch
erefd refd 0 outp 0 1
erefg refg 0 xdut.g_p 0 1
erefs refs 0 xdut.xout.tail 0 1
xref refd refg refs 0 sg13_hv_nmos w=231u l=0.45u ng=22 mm_ok=0 as=47.04p ad=43.89p ps=261u pd=239.4u

.control
set num_threads=1
op
let vgs = v(xdut.g_p) - v(xdut.xout.tail)
let vth = @n.xref.nsg13_hv_nmos[vth]
let tail = @n.xdut.xout.xmp.nsg13_hv_nmos[ids] + @n.xdut.xout.xmn.nsg13_hv_nmos[ids]
let rep = @n.xdut.xrep.xmrep.nsg13_hv_nmos[ids]
echo "balance vgs=$&vgs vth=$&vth tail=$&tail rep=$&rep"
{codes}.endc
.end
"""

CALIBRATION = """\
* Almond trim bench, calibration transient with idle data
{dut}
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

CODE_STEP = """\
{alters}
alter vin dc = 0.8
op
let high = v(xdut.g_p)
let replica = sqrt(2) * (v(xdut.rail) - v(xdut.swrep))
echo "code {code} high=$&high replica=$&replica"
alter vin dc = -0.8
op
let low = v(xdut.g_p)
echo "code {code} low=$&low"
"""

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed to load|cannot open")


def simulate(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        sys.exit(f"trim: ngspice failed in {name}, see {folder / (name + '.log')}")
    return log


def number(pattern, text, what):
    found = re.search(pattern, text)
    if not found:
        sys.exit(f"trim: no {what} in the log")
    return [float(value) for value in found.groups()]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    dut = DUT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)

    dvdd = float(os.environ["SIGNOFF_DVDD"])
    steps = []
    for code in CODES:
        alters = "\n".join(f"alter vtrim{bit} dc = {dvdd * (code >> bit & 1)}" for bit in range(5))
        steps.append(CODE_STEP.format(alters=alters, code=code))
    log = simulate("sweep", SWEEP.format(dut=dut, codes="".join(steps)), folder)
    vgs, vth, tail, replica_current = number(r"balance vgs=(\S+) vth=(\S+) tail=(\S+) rep=(\S+)", log, "balance point")
    highs = re.findall(r"(?m)^code (\d+) high=(\S+) replica=(\S+)$", log)
    lows = re.findall(r"(?m)^code (\d+) low=(\S+)$", log)
    if [int(row[0]) for row in highs] != list(CODES) or [int(row[0]) for row in lows] != list(CODES):
        sys.exit("trim: the sweep log does not hold all 32 codes")
    swing = [float(high[1]) - float(low[1]) for high, low in zip(highs, lows)]
    replica = [float(high[2]) for high in highs]

    # the code whose swing is closest to sqrt2 V_OV
    overdrive = vgs - vth
    target = math.sqrt(2) * overdrive
    best = min(CODES, key=lambda code: abs(swing[code] - target))
    lsb = (swing[31] - swing[0]) / 31
    if lsb <= 0:
        sys.exit(f"trim: the swing does not rise with the code ({swing[0]:.4f} V at 0, {swing[31]:.4f} V at 31)")

    # signoff fills in $ROOT only in its own decks
    logic = (ROOT / "benches/include/calibration.sp").read_text().replace("$ROOT", str(ROOT))
    log = simulate("calibration", CALIBRATION.format(dut=dut, logic=logic, settled=SETTLED_NS), folder)
    final, finished = number(r"calibrated code=(\S+) done=(\S+)", log, "calibrated code")
    if finished != 1:
        sys.exit("trim: calibration had not finished when the run ended")

    print(f"v_ov_mv = {1000 * overdrive:.3f}")
    print(f"target_swing_mv = {1000 * target:.3f}")
    for code in CODES:
        print(f"swing_code{code}_mv = {1000 * swing[code]:.3f}")
        print(f"replica_code{code}_mv = {1000 * replica[code]:.3f}")
    print(f"lsb_mv = {1000 * lsb:.4f}")
    print(f"swing_replica_error_lsb = {max(abs(r - s) for r, s in zip(replica, swing)) / lsb:.3f}")
    print(f"rep_current_error_pct = {100 * (replica_current / (tail / 20) - 1):.3f}")
    print(f"best_code = {best}")
    print(f"final_code = {final:.0f}")
    print(f"code_error_lsb = {abs(final - best):.0f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {children.ru_utime + children.ru_stime:.1f}")

    # sanity: the sweep must reach the target's neighbourhood at mid-scale
    ratio = swing[15] / target
    print(f"swing_code15_ratio = {ratio:.4f}")
    if ratio < 0.8:
        sys.exit(f"trim: swing at code 15 is only {ratio:.3f} of sqrt2 V_OV, so the sweep saw no real swing")


if __name__ == "__main__":
    main()
