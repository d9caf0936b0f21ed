"""Model bench: block runs at one corner, the model's fit and prediction, then one link at 8 mA on the transistors."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim as trim_bench  # noqa: E402
from almond.eye import EyeError, measure_eye, read_log_figures, read_waveform  # noqa: E402
from almond.model import BlockResults, ModelError, fit, predict  # noqa: E402
from almond.trim import TrimError, balance_point, read_table, read_values  # noqa: E402

CURRENTS = (0.004, 0.008, 0.012)
LINK_CURRENT = 0.008
CODE_CURVE = (0, 4, 8, 12, 16, 20, 24, 28, 31)
FREQUENCY = 1e9

HELD = """\
* bench-owned copy of one segment's VCSEL-side device at that device's node voltages, for vth
erefd refd 0 outp 0 1
erefg refg 0 xdut.g_p 0 1
erefs refs 0 xdut.xout.tail 0 1
xref refd refg refs 0 sg13_hv_nmos w=126u l=0.45u ng=12 as=27.09p ad=23.94p ps=152.16u pd=130.56u

* VCSEL-side drain level held through the sense filter, as a data symbol holds it
vhold xdut.xsense.sense 0 dc {sense}
.option rshunt=1e12
"""

TRANSFER = """\
* Almond model bench, DC transfer of the signal path
{dut}
{pins}
{held}
.control
set num_threads=1
dc vin -0.4 0.4 10m
let drive = v(srcp) - v(srcn)
let pre1 = v(xdut.p1_p) - v(xdut.p1_n)
let gate_p = v(xdut.g_p)
let gate_n = v(xdut.g_n)
let tail = v(xdut.xout.tail)
let current_p = i(vsensep)
let current_n = i(vsensen)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata transfer.txt drive pre1 gate_p gate_n tail current_p current_n

* the DAC's ends at both polarities
dc vcode 0 31 31 vin -0.4 0.4 0.8
let code = v(code)
let drive = v(srcp) - v(srcn)
let gate = v(xdut.g_p)
let replica = sqrt(2) * (v(xdut.rail) - v(xdut.swrep))
wrdata codes.txt code drive gate replica
.endc
.end
"""

# Noise and the pre-amplifiers' loads at balance. Each load is driven differentially, so TAIL stays at its
# common-mode level as it does at the crossing, and its admittance at 1 GHz gives the pole. The loops' own
# dynamics lie below 100 MHz.
SMALL_SIGNAL = """\
* Almond model bench, noise and pre-amplifier loads at balance
{dut}
{pins}
{held}
igates_p 0 xdut.g_p dc 0 ac 0
igates_n 0 xdut.g_n dc 0 ac 0 180
ipre1_p 0 xdut.p1_p dc 0 ac 0
ipre1_n 0 xdut.p1_n dc 0 ac 0 180
.control
set num_threads=1
alter vin dc = {balance}
alter @vin[acmag] = 1
noise v(outp) vin dec 20 1meg 30g
setplot noise2
let noise_v = onoise_total
op
let vth = @n.xref.nsg13_hv_nmos[vth]
let replica = v(xdut.rail) - v(xdut.vovn)
let gate_p = v(xdut.g_p)
let gate_n = v(xdut.g_n)
let tail = v(xdut.xout.tail)
let tail1 = v(xdut.xout.tail1)
let outp = v(outp)
let noise_v = noise2.noise_v
echo "balance vth=$&vth replica=$&replica gate_p=$&gate_p gate_n=$&gate_n tail=$&tail tail1=$&tail1 outp=$&outp noise=$&noise_v"
{gates}
{pre1}
.endc
.end
"""

# one pair of outputs driven differentially, and the admittance of either half
DIFFERENTIAL = """\
alter @i{name}_p[acmag] = 1
alter @i{name}_n[acmag] = 1
ac lin 1 {frequency} {frequency}
let z = (v({node_p}) - v({node_n})) / 2
let conductance = real(1 / z)
let susceptance = imag(1 / z)
echo "{name} conductance=$&conductance susceptance=$&susceptance"
alter @i{name}_p[acmag] = 0
alter @i{name}_n[acmag] = 0
"""

# TAIL's and OUT_P's own capacitance at balance. TAIL's is taken with the gates following it, OUT_P's with the
# gates held, and OUT_P is fed through an inductor so that the bench load drops out at 1 GHz.
OUTPUT_FEED = """\
* dummy side as the benches load it, VCSEL side fed at its balanced level
rdummy vld dummy 50
vsensen dummy outn 0
cpadn outn 0 0.3p
vout outp_feed 0 dc {outp}
lout outp_feed outp 1m
"""

NODES = """\
* Almond model bench, TAIL and OUT_P capacitance at balance
{dut}
{pins}
vhold xdut.xsense.sense 0 dc {sense}
egate_p xdut.g_p gate_p_base xdut.xout.tail 0 0
egate_n xdut.g_n gate_n_base xdut.xout.tail 0 0
vgate_p gate_p_base 0 dc {gate_p}
vgate_n gate_n_base 0 dc {gate_n}
.option rshunt=1e12
itail 0 xdut.xout.tail dc 0 ac 0
itail1 0 xdut.xout.tail1 dc 0 ac 0
iout 0 outp dc 0 ac 0

.control
set num_threads=1
alter vin dc = {balance}
op
alter @egate_p[gain] = 1
alter @egate_n[gain] = 1
alter vgate_p dc = {gate_p_tail}
alter vgate_n dc = {gate_n_tail}
alter @itail[acmag] = 1
alter @itail1[acmag] = {segment1}
ac lin 1 {frequency} {frequency}
let susceptance = imag(1 / v(xdut.xout.tail)) + {segment1} * imag(1 / v(xdut.xout.tail1))
echo "tail susceptance=$&susceptance"
alter @itail[acmag] = 0
alter @itail1[acmag] = 0
alter @egate_p[gain] = 0
alter @egate_n[gain] = 0
alter vgate_p dc = {gate_p}
alter vgate_n dc = {gate_n}
alter @iout[acmag] = 1
ac lin 1 {frequency} {frequency}
let susceptance = imag(1 / v(outp))
echo "output susceptance=$&susceptance"
.endc
.end
"""


def run(folder, name, text):
    try:
        return trim_bench.simulate(name, text, folder)
    except TrimError as error:
        raise ModelError(str(error)) from error


def block_runs(folder, imod, corner):
    """Every block simulation of one current, in its own folder, gathered into the model's block results."""
    folder.mkdir(parents=True, exist_ok=True)
    header = corner["header"]
    dut = trim_bench.DUT.format(header=header, netlist=corner["netlist"], root=ROOT)
    dut = dut.replace(".include", f".param imod={imod}\n.include", 1)
    pins = trim_bench.PINS.format()

    # balance: equal drain currents, and the VCSEL-side drain level there
    run(folder, "balance", trim_bench.BALANCE.format(dut=dut, pins=pins))
    try:
        sweep = read_table(folder / "balance.txt", ("drive", "current_p", "current_n", "sense"))
        balance = balance_point(sweep["drive"], sweep["current_p"], sweep["current_n"])
    except TrimError as error:
        raise ModelError(str(error)) from error
    sense = float(np.interp(balance, sweep["drive"], sweep["sense"]))
    held = HELD.format(sense=sense)

    run(folder, "transfer", TRANSFER.format(dut=dut, pins=pins, held=held))
    # the data source's resistors stay silent, since their noise is not the IP's
    quiet = dut.replace("rsrcp srcp dinp 50\n", "rsrcp srcp dinp 50 noisy=0\n")
    quiet = quiet.replace("rsrcn srcn dinn 50\n", "rsrcn srcn dinn 50 noisy=0\n")
    if quiet.count("noisy=0") != 2:
        raise ModelError("the trim bench's data source has changed, so the noise run cannot silence it")
    admittances = {name: DIFFERENTIAL.format(name=name, node_p=f"xdut.{node}_p", node_n=f"xdut.{node}_n",
                                             frequency=FREQUENCY) for name, node in (("gates", "g"), ("pre1", "p1"))}
    log = run(folder, "small_signal", SMALL_SIGNAL.format(dut=quiet, pins=pins, held=held, balance=balance,
                                                          **admittances))
    try:
        transfer = read_table(folder / "transfer.txt", ("drive", "pre1", "gate_p", "gate_n", "tail", "current_p",
                                                        "current_n"))
        codes = read_table(folder / "codes.txt", ("code", "drive", "gate", "replica"))
        point = read_values(log, "balance", ("vth", "replica", "gate_p", "gate_n", "tail", "tail1", "outp", "noise"))
        gates = read_values(log, "gates", ("conductance", "susceptance"))
        pre1 = read_values(log, "pre1", ("conductance", "susceptance"))
    except TrimError as error:
        raise ModelError(str(error)) from error

    # both segments from range 1 up, above 6.5 mA in benches/include/range.sp's map
    segments = 2 if imod > 6.5e-3 else 1
    outputs = f".include {ROOT}/benches/include/outputs.sp\n"
    if dut.count(outputs) != 1:
        raise ModelError("the trim bench's output loads have changed, so the OUT_P run cannot replace them")
    fed = dut.replace(outputs, OUTPUT_FEED.format(outp=point["outp"]))
    log = run(folder, "nodes", NODES.format(dut=fed, pins=pins, balance=balance, sense=sense, gate_p=point["gate_p"],
                                            gate_n=point["gate_n"], gate_p_tail=point["gate_p"] - point["tail"],
                                            gate_n_tail=point["gate_n"] - point["tail"], segment1=segments - 1,
                                            frequency=FREQUENCY))
    try:
        tail = read_values(log, "tail", ("susceptance",))
        output = read_values(log, "output", ("susceptance",))
    except TrimError as error:
        raise ModelError(str(error)) from error

    omega = 2 * math.pi * FREQUENCY
    swing, reading = {}, {}
    for code in (0, 31):
        rows = np.flatnonzero(np.round(codes["code"]) == code)
        if rows.size != 2:
            raise ModelError(f"codes.txt: code {code} has {rows.size} rows, not two")
        swing[code] = float(abs(codes["gate"][rows[1]] - codes["gate"][rows[0]]))
        reading[code] = float(codes["replica"][rows[0]])

    return BlockResults(
        imod=imod, vdd=corner["vdd"], temp=corner["temp"],
        drive=transfer["drive"], pre1=transfer["pre1"], gate_p=transfer["gate_p"], gate_n=transfer["gate_n"],
        tail=transfer["tail"], current_p=transfer["current_p"], current_n=transfer["current_n"],
        swing_code0=swing[0], swing_code31=swing[31], reading_code0=reading[0], reading_code31=reading[31],
        replica_v_ov=point["replica"], vth=point["vth"],
        tau_pre1=pre1["susceptance"] / (omega * pre1["conductance"]),
        tau_pre2=gates["susceptance"] / (omega * gates["conductance"]),
        tail_capacitance=tail["susceptance"] / omega, output_capacitance=output["susceptance"] / omega,
        noise_v=point["noise"],
    )


def link(folder, corner):
    """The link bench's own deck at 8 mA, run on the transistors, and its eye."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches/link.sp").read_text()
    top = f".include {corner['header']}\n.include {corner['netlist']}\n.include {ROOT}/circuits/almond_top.sp"
    text = text.replace(".include ../circuits/almond_top.sp", top, 1)
    logic = (ROOT / "benches/include/calibration.sp").read_text().replace("$ROOT", str(ROOT))
    text = text.replace(".include include/calibration.sp", logic, 1)
    text = text.replace(".include include/", f".include {ROOT}/benches/include/")
    text = text.replace(".include prbs7.inc", f".include {ROOT}/benches/prbs7.inc")
    text = text.replace(".param vdd=3.3 dvdd=1.2 imod=0.012", f".param imod={LINK_CURRENT}")
    if f".param imod={LINK_CURRENT}" not in text:
        raise ModelError("link.sp: its parameter line has changed, so the model bench cannot set I_M")
    run(folder, "link", text)
    try:
        figures = read_log_figures(folder / "link.log", ("eye_start_ns", "eye_stop_ns", "ui_ps", "imod_ma"))
        time, current = read_waveform(folder / "link_wave.txt")
        return measure_eye(time, current, figures["eye_start_ns"] * 1e-9, figures["eye_stop_ns"] * 1e-9,
                           figures["ui_ps"] * 1e-12, figures["imod_ma"] * 1e-3, cyclic=True)
    except (EyeError, OSError) as error:
        raise ModelError(f"link: {error}") from error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }
    # one current when signoff sweeps imod (the model's curves), else the three of the model rows and the link
    single = os.environ.get("SIGNOFF_IMOD")
    currents = (float(single),) if single else CURRENTS

    figures = []
    try:
        predictions = {}
        for imod in currents:
            tag = f"{imod * 1e3:g}ma"
            parameters = fit(block_runs(folder / tag, imod, corner))
            prediction = predict(parameters)
            predictions[imod] = prediction
            figures += [
                (f"code_model_{tag}", f"{prediction.code}"),
                (f"v_ov_mv_{tag}", f"{parameters.v_ov * 1e3:.2f}"),
                (f"pair_alpha_{tag}", f"{parameters.alpha_p:.3f}"),
                (f"tau_pre1_ps_{tag}", f"{parameters.tau_pre1 * 1e12:.1f}"),
                (f"tau_pre2_ps_{tag}", f"{parameters.tau_pre2 * 1e12:.1f}"),
                (f"tail_capacitance_ff_{tag}", f"{parameters.tail_capacitance * 1e15:.1f}"),
                (f"output_capacitance_ff_{tag}", f"{parameters.output_capacitance * 1e15:.1f}"),
                (f"noise_uv_{tag}", f"{parameters.noise_v * 1e6:.1f}"),
                (f"rise_model_ps_{tag}", f"{prediction.rise_ps:.1f}"),
                (f"fall_model_ps_{tag}", f"{prediction.fall_ps:.1f}"),
                ("crossing_model_pct", f"{prediction.crossing_pct:.3f}"),
                ("jitter_ps", f"{prediction.jitter_ps:.3f}"),
            ]
            if single:
                for code in CODE_CURVE:
                    figures.append((f"crossing_code{code}_pct", f"{predict(parameters, code).crossing_pct:.3f}"))

        if not single:
            eye = link(folder / "link", corner)
            model = predictions[LINK_CURRENT].crossing_pct
            figures += [
                ("crossing_link_pct", f"{eye.crossing_pct:.3f}"),
                ("crossing_gap_signed_pp", f"{model - eye.crossing_pct:.3f}"),
                ("crossing_gap_pp", f"{abs(model - eye.crossing_pct):.3f}"),
            ]
    except ModelError as error:
        sys.exit(f"model: {error}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("simulation_cpu_s", f"{children.ru_utime + children.ru_stime:.1f}"))
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
