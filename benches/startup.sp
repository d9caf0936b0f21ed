* Almond start-up from supply ramps, judged against an independent operating point
.include ../circuits/almond_top.sp
.include include/vcsel.sp
.param vdd=3.3 dvdd=1.2 imod=0.012
.param ramp=1u dvdd_at=0 imset_at=-1

* A 1 Tohm shunt on every node, 3.6 pA at most. It makes each time point converge in fewer iterations: before the
* bias start-up was mended, the 1 ms ramp at ff_cold, 12 mA took 123 s with it and 313 s without, over the same
* time points.
.option rshunt=1e12

* supplies
* VDD and VLD ramp together, and DVDD starts at dvdd_at and takes as long. Their DC values hold the driver
* at its operating point during the reference sweep, since at ss_cold that sweep stopped on a time step too
* small in the bias PNP with every supply at zero. Each transient starts from the ramps' zero.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 dc {dvdd} pwl({dvdd_at} 0 {dvdd_at + ramp} {dvdd})
vld vld 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* IBIAS and IMSET from VDD, in proportion until it passes 2 V, as a bench mirror would
* IMSET also waits for imset_at and then rises in 1 us.
bibias vdd ibias i = 50u * min(1, v(vdd) / 2)
bimset vdd imset i = {imod/100} * min(1, v(vdd) / 2) * min(1, max(0, (time - {imset_at}) / 1u))
.include include/outputs.sp

.include include/idle.sp

* range pins, the map of include/range.sp driven from DVDD so that they stay low while DVDD is late
.param range_code={(imod > 6.5e-3 ? 1 : 0) + (imod > 8.5e-3 ? 1 : 0) + (imod > 10.5e-3 ? 1 : 0)}
erange1 range1_source 0 dvdd 0 {floor(range_code / 2)}
erange0 range0_source 0 dvdd 0 {range_code - 2 * floor(range_code / 2)}
rrange1 range1_source range1 1k
rrange0 range0_source range0 1k

xdut vdd 0 dvdd dinp dinn outp outn imset ibias trim0 trim1 trim2 trim3 trim4 done cmp_clk cmp_out range0 range1 almond_top

* independent operating point
* One finger of the VCSEL-side device at its balanced share of the segment's tail, and 88u of M_TH's device, both
* with the source at the ideal V_TREF tap of the range and the drain 1 V above it. The DC sweep before the
* transients finds the finger's V_GS and M_TH's threshold-point current.
.param segment={range_code > 0 ? imod / 2 : imod}
.param tap={range_code > 0 ? 15 - range_code : 16}
vref_source ref_source 0 {vdd * tap / 52}
vref_gate ref_gate ref_source 0.7
vfinger_drain finger_drain ref_source 1.0
xfinger finger_drain ref_gate ref_source 0 sg13_hv_nmos w=10.5u l=0.45u ng=1
+ as=2.257p ad=1.995p ps=12.68u pd=10.88u
vthreshold_drain threshold_drain ref_source 1.0
xthreshold threshold_drain ref_gate ref_source 0 sg13_hv_nmos w=88u l=0.45u ng=8
+ as=20.02p ad=16.72p ps=113.6u pd=91.04u
vfinger_target finger_target 0 {segment / 24}

* R_L and R_SET as drawn, each fed 100 uA
irl 0 rl_top 100u
xrl1 rl_top rl1 0 rsil w=4u l=15.22u
xrl2 rl1 rl2 0 rsil w=4u l=15.22u
xrl3 rl2 rl3 0 rsil w=4u l=15.22u
xrl4 rl3 rl4 0 rsil w=4u l=15.22u
xrl5 rl4 0 0 rsil w=4u l=15.22u
irset 0 rset_top 100u
xrset rset_top 0 0 rsil w=0.5u l=164.4u

* M_TH's current, read from a copy of one of its PMOS sources at the DUT's VPTH and DTH
* There is one source for each 88u of M_TH, and the copy loads neither node.
epth pth_copy 0 xdut.vpth 0 1
edth dth_copy 0 xdut.dth 0 1
vmth_sense mth_drain dth_copy 0
xmth_source mth_drain pth_copy vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1

* references
save i(vfinger_drain) i(vthreshold_drain) @n.xthreshold.nsg13_hv_nmos[vth] v(ref_gate) v(ref_source)
+ v(rl_top) v(rset_top) v(finger_target)
dc vref_gate 0.3 1.6 0.002
let gate = v(ref_gate) - v(ref_source)
let finger = -i(vfinger_drain)
let above = gate - @n.xthreshold.nsg13_hv_nmos[vth]
let threshold = -i(vthreshold_drain)
let finger_target = v(finger_target)[0]
meas dc vgs_ref find gate when finger=$&finger_target
meas dc mth_ref find threshold when above=0
let rl_ref = v(rl_top)[0] / 100u
let rset_ref = v(rset_top)[0] / 100u
let vgs_ref_v = vgs_ref
let mth_ref_ua = 1e6 * mth_ref
echo "vgs_ref_v = $&vgs_ref_v"
echo "mth_ref_ua = $&mth_ref_ua"
set vgs_ref = "$&vgs_ref"
set mth_ref = "$&mth_ref"
set rl_ref = "$&rl_ref"
set rset_ref = "$&rset_ref"

* windows
* RAIL - TREP against the finger's V_GS, PRE2's tail against 20.5 times the DAC's share of R_SET's current at
* the DUT's own overdrive, and M_TH's current against its threshold-point current
set vgs_window = 0.03
set tail_window = 10
set mth_window = 20

* cases: fast ramp, slow ramps, DVDD late, IMSET late
* Each runs on after its last input reaches 90% long enough to settle. The slow ramps take long steps, since the
* circuit follows them quasi-statically, but the 1 ms ramp at ff_cold, 12 mA stops on a time step too small in the
* bias block's PNP at 0.39 ms with steps of 100 ns (1.39 V of VDD, where the comparator's clock shifter flips), so
* it takes 50 ns.
set names = ( fast slow_100us slow_1ms dvdd_late imset_late )
set ramps = ( 1u 100u 1m 1u 1u )
set dvdd_ats = ( 0 0 0 6u 0 )
set imset_ats = ( -1 -1 -1 -1 6u )
set readies = ( 0.9u 90u 900u 6.9u 6.9u )
set stops = ( 8u 108u 1.008m 14u 14u )
set maxsteps = ( 5n 500n 50n 20n 20n )

save v(vdd) v(dvdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.rail) v(xdut.trep) v(xdut.g_p) v(xdut.g_n)
+ v(xdut.vovn) v(xdut.vnth) v(xdut.drep) v(xdut.vtc) i(vmth_sense)
set settle_worst = 0
set never = 0
set vgs_worst = 0
set tail_worst = 0
set mth_worst = 0
foreach case 1 2 3 4 5
  alterparam ramp = $ramps[$case]
  alterparam dvdd_at = $dvdd_ats[$case]
  alterparam imset_at = $imset_ats[$case]
  reset
  tran 1n $stops[$case] 0 $maxsteps[$case]
  let last = length(time) - 1
  let ready = $readies[$case]

  * the three judged quantities
  let half = v(dvdd)[last] / 2
  let code = 16*(v(trim4) gt half) + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
  let vgs_error = v(xdut.rail) - v(xdut.trep) - $vgs_ref
  let tail = 2 * (v(xdut.rail) - (v(xdut.g_p) + v(xdut.g_n)) / 2) / $rl_ref
  let tail_set = 20.5 * (0.85 + code / 100) * (v(xdut.rail) - v(xdut.vovn)) / $rset_ref
  let tail_error = 100 * (tail - tail_set) / (abs(tail_set) + 1n)
  let mth_error = 100 * (i(vmth_sense) / $mth_ref - 1)
  let vgs_mv = 1000 * vgs_error[last]
  let tail_pct = tail_error[last]
  let mth_pct = mth_error[last]
  echo "$names[$case]_vgs_error_mv = $&vgs_mv"
  echo "$names[$case]_tail_error_pct = $&tail_pct"
  echo "$names[$case]_mth_error_pct = $&mth_pct"
  if abs(vgs_mv) > abs($vgs_worst)
    set vgs_worst = "$&vgs_mv"
  end
  if abs(tail_pct) > abs($tail_worst)
    set tail_worst = "$&tail_pct"
  end
  if abs(mth_pct) > abs($mth_worst)
    set mth_worst = "$&mth_pct"
  end

  * time after which all three stay in their windows
  let outside = (abs(vgs_error) gt $vgs_window) + (abs(tail_error) gt $tail_window) + (abs(mth_error) gt $mth_window)
  let window_us = 1e6 * (vecmax(time * (outside gt 0)) - ready)
  if outside[last] > 0
    echo "startup: the $names[$case] case ends outside its windows"
    set never = 1
  end

  * time after which the rail, PRE2's tail, VOVN, VNTH, DREP and VTC stay within 1% of their final values
  * The slow ramps move them with the supply up to its end, so they are judged on their windows alone.
  let drop = v(xdut.rail) - (v(xdut.g_p) + v(xdut.g_n)) / 2
  let rail_us = 1e6 * (vecmax(time * (abs(v(xdut.rail) / v(xdut.rail)[last] - 1) gt 0.01)) - ready)
  let tail_us = 1e6 * (vecmax(time * (abs(drop / drop[last] - 1) gt 0.01)) - ready)
  let vovn_us = 1e6 * (vecmax(time * (abs(v(xdut.vovn) / v(xdut.vovn)[last] - 1) gt 0.01)) - ready)
  let bias_us = 1e6 * (vecmax(time * (abs(v(xdut.vnth) / v(xdut.vnth)[last] - 1) gt 0.01)) - ready)
  let drain_us = 1e6 * (vecmax(time * (abs(v(xdut.drep) / v(xdut.drep)[last] - 1) gt 0.01)) - ready)
  let servo_us = 1e6 * (vecmax(time * (abs(v(xdut.vtc) / v(xdut.vtc)[last] - 1) gt 0.01)) - ready)
  let worst = window_us
  if $ramps[$case] < 10u
    let worst = max(worst, max(max(rail_us, tail_us), max(vovn_us, max(bias_us, max(drain_us, servo_us)))))
  end
  echo "$names[$case]_settle_us = $&worst"
  if worst > $settle_worst
    set settle_worst = "$&worst"
  end
  if $case = 1
    echo "rail_settle_us = $&rail_us"
    echo "tail_settle_us = $&tail_us"
    echo "vovn_settle_us = $&vovn_us"
    echo "bias_settle_us = $&bias_us"
    echo "drain_settle_us = $&drain_us"
    echo "servo_settle_us = $&servo_us"
    echo "window_settle_us = $&window_us"
    let final_rail = v(xdut.rail)[last]
    echo "final_rail_v = $&final_rail"
  end
end

* worst over the cases
* A case that ends outside its windows never settles, and 1000 us stands for that.
let settle = max(0, $settle_worst)
if $never > 0
  let settle = 1000
end
echo "vgs_error_mv = $vgs_worst"
echo "tail_error_pct = $tail_worst"
echo "mth_error_pct = $mth_worst"
echo "settle_us = $&settle"

* run time for the log
rusage time
.endc
.end
