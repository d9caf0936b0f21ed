* almond_bias: M_TH's bias current against the threshold point of M_TH's own device
.param trep=0.65 vds=1.0 range=0

* supplies and IBIAS
vvdd vdd 0 {vdd}
ibias vdd ibias 50u

* range select lines at VDD level through 1k, range 0 unless the run sets range
.param low_bit={range - 2 * floor(range / 2)} high_bit={floor(range / 2)}
vrange0_h drive0_h 0 {vdd * low_bit}
vrange0_l drive0_l 0 {vdd * (1 - low_bit)}
vrange1_h drive1_h 0 {vdd * high_bit}
vrange1_l drive1_l 0 {vdd * (1 - high_bit)}
rrange0_h drive0_h range0_h 1k
rrange0_l drive0_l range0_l 1k
rrange1_h drive1_h range1_h 1k
rrange1_l drive1_l range1_l 1k

xbias ibias vbp vcasn vtref vpth vnth range0_h range0_l range1_h range1_l vdd 0 almond_bias

* M_TH's six units of source and sink as in almond_replica, the PMOS draining at M_TH's drain level
* The figures are per unit, the mean of the six.
xsource_a mth_drain vpth vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource_b mth_drain vpth vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource_c mth_drain vpth vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource_d mth_drain vpth vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource_e mth_drain vpth vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource_f mth_drain vpth vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmth_drain mth_drain 0 {trep+vds}
xsink_a trep_sink vnth 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsink_b trep_sink vnth 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsink_c trep_sink vnth 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsink_d trep_sink vnth 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsink_e trep_sink vnth 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsink_f trep_sink vnth 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vtrep_sink trep_sink 0 {trep}

* M_TH's device at the same source and drain levels, its gate swept
vsource threshold_source 0 {trep}
vdrain threshold_drain threshold_source {vds}
vgate threshold_gate threshold_source 0.7
xthreshold threshold_drain threshold_gate threshold_source 0 sg13_hv_nmos w=88u l=0.45u ng=8
+ as=20.02p ad=16.72p ps=113.6u pd=91.04u

.control
set num_threads=1
save i(vmth_drain) i(vtrep_sink) i(vvdd)
op
let bias = i(vmth_drain) / 6
let sink = -i(vtrep_sink) / 6
let supply = -i(vvdd)

* threshold point, where V_GS equals the operating-point vth at the same bias
save i(vdrain) @n.xthreshold.nsg13_hv_nmos[vth] v(threshold_gate) v(threshold_source)
dc vgate 0.4 1.1 0.0005
let vth = @n.xthreshold.nsg13_hv_nmos[vth]
let above = v(threshold_gate) - v(threshold_source) - vth
let drain = -i(vdrain)
meas dc threshold_current find drain when above=0

let bias_error = 100 * (op1.bias / threshold_current - 1)
let sink_error = 100 * (op1.sink / op1.bias - 1)
let bias_ua = 1e6 * op1.bias
let threshold_ua = 1e6 * threshold_current
let block_ua = 1e6 * (op1.supply - 50u - 6 * op1.bias)
echo "mth_bias_ua = $&bias_ua"
echo "threshold_ua = $&threshold_ua"
echo "mth_bias_error_pct = $&bias_error"
echo "mth_sink_error_pct = $&sink_error"
echo "block_supply_ua = $&block_ua"

rusage time
.endc
.end
