* almond_comparator offset, decision delay and supply current by a slow input ramp

.param vcm=1.4 rsource=5k
.param hold=12m low=-6m high=6m back=6m decisions=12

* A 1 Tohm shunt on every node. Without it an occasional mismatch sample stops with a too small timestep during regeneration.
.option rshunt=1e12

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* strobe as the calibration logic gives it, one 100 ns cycle high in six
* 2 ns edges, because with 1 ns an occasional sample stopped at a strobe edge with a too small timestep.
vclock clock_source 0 pulse(0 {dvdd} 50n 2n 2n 98n 600n)
rclock clock_source cmp_clk 1k

* inputs from few-kohm sources
* SWREP sits at hold for decision 0, then ramps from low at decision 1 to high and on to back.
vvovn vovn_source 0 {vcm}
rvovn vovn_source vovn {rsource}
vswrep swrep_source 0 pwl(0 {vcm+hold} 400n {vcm+hold} 410n {vcm+low} 650n {vcm+low}
+ {650n+decisions*600n} {vcm+high} {650n+2*decisions*600n} {vcm+back})
rswrep swrep_source swrep {rsource}

* bias as almond_bias gives it, 50 uA into the NMOS unit diode
ibias vdd ibias 50u
xbias_diode ibias ibias 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

xdut swrep vovn cmp_clk cmp_out ibias vdd dvdd 0 almond_comparator
cload cmp_out 0 10f

.control
set num_threads=1
save cmp_clk cmp_out swrep_source vovn_source dvdd vvdd#branch

* coarse pass, 1 mV a decision from -6 to +6 mV after one decision at +12 mV
* The first decision of each pass only sets the SR latch, which the operating point may leave undecided.
* Keep the maximum step at 5 ns. With 100 ns one mismatch sample stopped with a too small timestep at a strobe edge,
* and with 20 ns, after the comparator's input filters came in, two of 20 samples at tt stopped so at 15.05 us, and
* one at 10.85 us once the fine pass ended at 15.0 us. With 5 ns all 20 run through (14% more run time).
tran 10n 7.9u 0 5n
let half = v(dvdd)[0]/2
let vcm = v(vovn_source)[0]
meas tran clock_first when v(cmp_clk)=$&half rise=1 td=600n
meas tran out_first when v(cmp_out)=$&half rise=1 td=600n
let delay_first = out_first - clock_first
set delay_large = $&delay_first
meas tran coarse_flip when v(cmp_out)=$&half fall=1 td=700n
let edge = 50n + 600n*floor((coarse_flip - 50n)/600n)
let edge_before = edge - 600n
meas tran coarse_after find v(swrep_source) at=$&edge
meas tran coarse_before find v(swrep_source) at=$&edge_before
let center = (coarse_after + coarse_before)/2 - vcm

* fine pass, 50 uV a decision over 1.2 mV around the coarse flip
let level = center - 0.6m
alterparam hold = $&level
alterparam low = $&level
let level = center + 0.6m
alterparam high = $&level
alterparam back = $&level
alterparam decisions = 24
reset
* The run ends at 15.0 us, before the strobe edge at 15.05 us that falls on the ramp's last breakpoint. The coarse
* pass bounds the offset to 0.5 mV about its centre, so the edge at 14.45 us (+0.55 mV) is the last that can flip.
tran 10n 15.0u 0 5n
let half = v(dvdd)[0]/2
let vcm = v(vovn_source)[0]
meas tran fine_flip when v(cmp_out)=$&half fall=1 td=600n
let edge = 50n + 600n*floor((fine_flip - 50n)/600n)
let edge_before = edge - 600n
let clock_search = edge - 10n
meas tran fine_after find v(swrep_source) at=$&edge
meas tran fine_before find v(swrep_source) at=$&edge_before
meas tran fine_clock when v(cmp_clk)=$&half rise=1 td=$&clock_search
meas tran supply avg vvdd#branch from=0 to=15u

let offset_mv = 1e3*((fine_after + fine_before)/2 - vcm)
let delay_ns = 1e9*(fine_flip - fine_clock)
let delay_large_ns = 1e9*$delay_large
let idd_ua = -1e6*supply
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "delay_large_ns = $&delay_large_ns"
echo "idd_ua = $&idd_ua"

* run time for the log
rusage time
.endc

.end
