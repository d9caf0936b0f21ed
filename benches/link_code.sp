* Almond link bench with the trim code held from a parameter and DONE high, then one pre-rolled PRBS7 period
.include ../circuits/almond_top.sp
.include include/vcsel.sp
.include prbs7.inc
.param vdd=3.3 dvdd=1.2 imod=0.012 code=16

* supplies
* IBIAS and IMSET come from VDD, so I(VDD) is the IP's whole current without I_M.
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias vdd ibias 50u
imset vdd imset {imod/100}
vimod imod_value 0 {imod}

* data source, 50 ohm, AC-coupled
esrcp srcp 0 PRBS_P 0 2
esrcn srcn 0 PRBS_N 0 2
rsrcp srcp couplep 50
rsrcn srcn couplen 50
ccouplep couplep dinp 10n
ccouplen couplen dinn 10n

vld vld 0 {vdd}
.include include/outputs.sp

* trim pins through 1k from the code, DONE high
vtrim4 trim4_source 0 {dvdd * floor(code / 16)}
vtrim3 trim3_source 0 {dvdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2_source 0 {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_source 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_source 0 {dvdd * (code - 2 * floor(code / 2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rdone dvdd done 1k
rclk cmp_clk 0 1k

.include include/range.sp

xdut vdd 0 dvdd dinp dinn outp outn imset ibias trim0 trim1 trim2 trim3 trim4 done cmp_clk cmp_out range0 range1 almond_top

.control
set num_threads=1
save v(dvdd) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vdd) i(vsensep) i(vsensen)
+ v.xvcsel.vsense#branch v(imod_value) v(xdut.rail) v(xdut.swrep) v(xdut.vovn) v(xdut.xout.tail)
tran 1n 3.7628u 0 10n

* code as seen at the pins
let half = v(dvdd)[0] / 2
let code = 16*(v(trim4) gt half) + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
meas tran held_code find code at=3.55u
echo "held_code = $&held_code"

* supply current and off-side current in the holds
meas tran idd avg i(vdd) from=3.6128u to=3.7144u
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"
* The average is taken as a charge over 10 ns, because meas avg fails when the step has grown so
* far in the hold that only one time point lies in the window.
meas tran off_dummy_charge integ i(vsensen) from=3.7238u to=3.7338u
meas tran off_vcsel_charge integ i(vsensep) from=3.7438u to=3.7538u
let off_dummy = off_dummy_charge / 10n
let off_vcsel = off_vcsel_charge / 10n
let off_worse = max(abs(off_dummy), abs(off_vcsel))
let off_pct = 100 * off_worse / v(imod_value)[0]
let off_dummy_pct = 100 * off_dummy / v(imod_value)[0]
let off_vcsel_pct = 100 * off_vcsel / v(imod_value)[0]
echo "off_pct = $&off_pct"
echo "off_dummy_pct = $&off_dummy_pct"
echo "off_vcsel_pct = $&off_vcsel_pct"
meas tran tail_min min v(xdut.xout.tail) from=3.6128u to=3.7144u
echo "tail_min_v = $&tail_min"

* eye over one cyclic period of the pattern, read by the post script
echo "eye_start_ns = 3612.8"
echo "eye_stop_ns = 3714.4"
echo "ui_ps = 800"
let imod_ma = 1000 * v(imod_value)[0]
echo "imod_ma = $&imod_ma"
let ivcsel = v.xvcsel.vsense#branch
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata link_wave.txt ivcsel

* run time for the log
rusage time
.endc
.end
