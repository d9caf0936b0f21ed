* Almond tail servo loop gain, broken between the servo's output VTC and the reference cascodes' gate
.include include/vcsel.sp
.param vdd=3.3 dvdd=1.2 imod=0.012

.include include/loop_blocks.sp

* the other loops closed
vclose fb trep 0
vclose_current gset opout 0
vclose_drain vcg vcg_amp 0
vclose_diode vovn_gate vovn 0

* probe between VTC and VTC_REF
vinj vtc_ref vtc dc 0 ac 1
iinj 0 vtc dc 0 ac 0

.control
set num_threads=1
op
let servo_error_mv = 1000 * (v(xout.tb) - v(xout.tr))
echo "servo_error_mv = $&servo_error_mv"

* Middlebrook's double injection: a voltage run, then a current run
ac dec 40 100 10g
let loop_voltage = -v(vtc) / v(vtc_ref)
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 100 10g
let into_load = -i(vinj)
let loop_current = (1 - into_load) / into_load
let loop = ({$voltage_run}.loop_voltage * loop_current - 1) / ({$voltage_run}.loop_voltage + loop_current + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac dc_gain_db find loop_db at=100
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
