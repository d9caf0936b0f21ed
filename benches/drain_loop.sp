* Almond replica drain loop gain, broken between the drain amplifier and the replica cascode's gate
.include include/vcsel.sp
.param vdd=3.3 dvdd=1.2 imod=0.012

.include include/loop_blocks.sp

* the other loops closed
vclose fb trep 0
vclose_current gset opout 0
vclose_diode vovn_gate vovn 0
vclose_servo vtc_ref vtc 0

* probe between VCG_AMP and VCG
vinj vcg vcg_amp dc 0 ac 1
iinj 0 vcg_amp dc 0 ac 0

.control
set num_threads=1
op
let drep_v = v(drep)
let drain_error_mv = 1000 * (v(xsense.shift) - v(xsense.sense))
echo "drep_v = $&drep_v"
echo "drain_error_mv = $&drain_error_mv"

* Middlebrook's double injection: a voltage run, then a current run
ac dec 40 1k 10g
let loop_voltage = -v(vcg_amp) / v(vcg)
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let into_load = -i(vinj)
let loop_current = (1 - into_load) / into_load
let loop = ({$voltage_run}.loop_voltage * loop_current - 1) / ({$voltage_run}.loop_voltage + loop_current + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
* phase taken into -180 to 180 degrees, since cph can start a turn away
let pm_wrapped = 180 + phase_at_unity
let pm_deg = pm_wrapped - 360 * floor((pm_wrapped + 180) / 360)
echo "pm_deg = $&pm_deg"

* run time for the log
rusage time
.endc
.end
