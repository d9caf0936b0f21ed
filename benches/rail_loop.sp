* Almond rail regulator loop gain, broken at FB between the replica and the rail
.include include/vcsel.sp
.param vdd=3.3 dvdd=1.2 imod=0.012

.include include/loop_blocks.sp

* the other loops closed
vclose gset opout 0
vclose_drain vcg vcg_amp 0
vclose_diode vovn_gate vovn 0
vclose_servo vtc_ref vtc 0

* probe between TREP and FB
vinj fb trep dc 0 ac 1
iinj 0 trep dc 0 ac 0

.control
set num_threads=1
op
let offset_mv = 1000 * (v(trep) - v(vtref))
echo "trep_offset_mv = $&offset_mv"
let headroom = v(vdd) - v(rail)
echo "pass_headroom_v = $&headroom"

* OTA devices in saturation (review R1)
let margin1 = @n.xrail.xm1.nsg13_hv_nmos[vds] - @n.xrail.xm1.nsg13_hv_nmos[vdss]
let margin2 = @n.xrail.xm2.nsg13_hv_nmos[vds] - @n.xrail.xm2.nsg13_hv_nmos[vdss]
let margin3 = @n.xrail.xm3.nsg13_hv_pmos[vds] - @n.xrail.xm3.nsg13_hv_pmos[vdss]
let margin4 = @n.xrail.xm4.nsg13_hv_pmos[vds] - @n.xrail.xm4.nsg13_hv_pmos[vdss]
let margin5 = @n.xrail.xmt.nsg13_hv_nmos[vds] - @n.xrail.xmt.nsg13_hv_nmos[vdss]
let low12 = (margin1 + margin2 - abs(margin1 - margin2)) / 2
let low34 = (margin3 + margin4 - abs(margin3 - margin4)) / 2
let low14 = (low12 + low34 - abs(low12 - low34)) / 2
let lowest = (low14 + margin5 - abs(low14 - margin5)) / 2
let ota_margin_mv = 1000 * lowest
echo "ota_saturation_margin_mv = $&ota_margin_mv"

* Middlebrook's double injection: a voltage run, then a current run
ac dec 40 1k 10g
let loop_voltage = -v(trep) / v(fb)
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
