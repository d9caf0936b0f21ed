* Almond calibration released 5 us after the supply ramp, against a second calibration long after it
.include ../circuits/almond_top.sp
.include include/vcsel.sp
.param vdd=3.3 dvdd=1.2 imod=0.012

* Reset is released 5 us after VDD reaches 90%, at 0.9 us, and asserted again at 10 us for a second search.
.param release=5.9u rearm=10u rerelease=10.3u

* supplies ramp in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* IBIAS and IMSET from VDD, in proportion until it passes 2 V, as a bench mirror would
bibias vdd ibias i = 50u * min(1, v(vdd) / 2)
bimset vdd imset i = {imod/100} * min(1, v(vdd) / 2)
vld vld 0 pwl(0 0 1u {vdd})
.include include/outputs.sp

* idle data through 50 ohm each side
rsrcp mid dinp 50
rsrcn mid dinn 50
cmid mid 0 10n

.include include/calibration.sp

.include include/range.sp

xdut vdd 0 dvdd dinp dinn outp outn imset ibias trim0 trim1 trim2 trim3 trim4 done cmp_clk cmp_out range0 range1 almond_top

.control
set num_threads=1
save v(dvdd) v(done) v(rst_n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 13.8u 0 10n

let half = v(dvdd)[length(time) - 1] / 2
let code = 16*(v(trim4) gt half) + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
meas tran first_done when v(done)=$&half rise=1
meas tran code_ramp find code at=9.9u
meas tran code_settled find code at=13.75u
meas tran second_done when v(done)=$&half rise=1 td=10.2u
echo "code_ramp = $&code_ramp"
echo "code_settled = $&code_settled"
let shift = abs(code_ramp - code_settled)
echo "code_shift_lsb = $&shift"

* run time for the log
rusage time
.endc
.end
