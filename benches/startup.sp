* Almond start-up from a supply ramp
.include ../circuits/almond_top.sp
.include include/vcsel.sp
.param vdd=3.3 dvdd=1.2 imod=0.012

* supplies ramp in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* IBIAS and IMSET from VDD, in proportion until it passes 2 V, as a bench mirror would
bibias vdd ibias i = 50u * min(1, v(vdd) / 2)
bimset vdd imset i = {imod/100} * min(1, v(vdd) / 2)
vld vld 0 pwl(0 0 1u {vdd})
.include include/outputs.sp

.include include/idle.sp

.include include/range.sp

xdut vdd 0 dvdd dinp dinn outp outn imset ibias trim0 trim1 trim2 trim3 trim4 done cmp_clk cmp_out range0 range1 almond_top

.control
set num_threads=1
save v(vdd) v(xdut.rail) v(xdut.g_p) v(xdut.g_n) v(xdut.vovn) v(xdut.vtref) v(ibias) v(xdut.vnth) v(xdut.drep) v(xdut.vtc)
tran 1n 8u 0 5n

* 90% of the supply
let vdd_final = v(vdd)[length(time) - 1]
meas tran supply_up when v(vdd)=0.9*vdd_final rise=1

* PRE2's tail from the drop across its loads, with the inputs balanced
let tail = v(xdut.rail) - (v(xdut.g_p) + v(xdut.g_n)) / 2
let last = length(time) - 1

* time after which each stays within 1% of its final value
let rail_bad = abs(v(xdut.rail) / v(xdut.rail)[last] - 1) gt 0.01
let tail_bad = abs(tail / tail[last] - 1) gt 0.01
let vovn_bad = abs(v(xdut.vovn) / v(xdut.vovn)[last] - 1) gt 0.01
let bias_bad = abs(v(xdut.vnth) / v(xdut.vnth)[last] - 1) gt 0.01
let drain_bad = abs(v(xdut.drep) / v(xdut.drep)[last] - 1) gt 0.01
let servo_bad = abs(v(xdut.vtc) / v(xdut.vtc)[last] - 1) gt 0.01
let rail_last = vecmax(time * rail_bad)
let tail_last = vecmax(time * tail_bad)
let vovn_last = vecmax(time * vovn_bad)
let bias_last = vecmax(time * bias_bad)
let drain_last = vecmax(time * drain_bad)
let servo_last = vecmax(time * servo_bad)
let rail_us = 1e6 * (rail_last - supply_up)
let tail_us = 1e6 * (tail_last - supply_up)
let vovn_us = 1e6 * (vovn_last - supply_up)
let bias_us = 1e6 * (bias_last - supply_up)
let drain_us = 1e6 * (drain_last - supply_up)
let servo_us = 1e6 * (servo_last - supply_up)
echo "rail_settle_us = $&rail_us"
echo "tail_settle_us = $&tail_us"
echo "vovn_settle_us = $&vovn_us"
echo "bias_settle_us = $&bias_us"
echo "drain_settle_us = $&drain_us"
echo "servo_settle_us = $&servo_us"
let worst = rail_us
if tail_us > worst
  let worst = tail_us
end
if vovn_us > worst
  let worst = vovn_us
end
if bias_us > worst
  let worst = bias_us
end
if drain_us > worst
  let worst = drain_us
end
if servo_us > worst
  let worst = servo_us
end
if worst < 0
  let worst = 0
end
echo "settle_us = $&worst"
let final_rail = v(xdut.rail)[last]
echo "final_rail_v = $&final_rail"

* run time for the log
rusage time
.endc
.end
