* Almond DC point of the whole driver at full switch and at balance, code 16 with DONE high
.include ../circuits/almond_top.sp
.include include/vcsel.sp
.param vdd=3.3 dvdd=1.2 imod=0.012

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias vdd ibias 50u
imset vdd imset {imod/100}
vimod imod_value 0 {imod}
vld vld 0 {vdd}
.include include/outputs.sp

* floating DC data source, 50 ohm each side
vin srcp srcn dc 0.8
rsrcp srcp dinp 50
rsrcn srcn dinn 50

* logic pins through 1k, code 16
rt4 dvdd trim4 1k
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 0 1k
rdone dvdd done 1k
rclk cmp_clk 0 1k

.include include/range.sp

xdut vdd 0 dvdd dinp dinn outp outn imset ibias trim0 trim1 trim2 trim3 trim4 done cmp_clk cmp_out range0 range1 almond_top

* bench copies of one segment's VCSEL-side device and tail cascode at their node voltages, without mismatch,
* because the drawn stage's devices carry the extractor's names
eond ond 0 outp 0 1
eong ong 0 xdut.g_p 0 1
eons ons 0 xdut.xout.tail 0 1
xon ond ong ons 0 sg13_hv_nmos w=126u l=0.45u ng=12 mm_ok=0 as=27.09p ad=23.94p ps=152.16u pd=130.56u
ecasd casd 0 xdut.xout.tail 0 1
ecasg casg 0 xdut.xout.vtb 0 1
ecass cass 0 xdut.xout.tb 0 1
xcas casd casg cass 0 sg13_hv_nmos w=400u l=0.45u ng=100 mm_ok=0 as=77.2p ad=76p ps=446.6u pd=438u

.control
set num_threads=1

* VCSEL side on
op
let dummy_share_pct = 100 * i(vsensen) / v(imod_value)
let vcsel_share_pct = 100 * i(vsensep) / v(imod_value)
let on_vds = @n.xon.nsg13_hv_nmos[vds]
let on_vdsat = @n.xon.nsg13_hv_nmos[vdss]
let on_margin_mv = 1000 * (on_vds - on_vdsat)
let tail = i(vsensep) + i(vsensen)
let tail_error_pct = 100 * (tail / v(imod_value) - 1)
let tail_v = v(xdut.xout.tail)
let outp_v = v(outp)
let rail_v = v(xdut.rail)
let vtref_v = v(xdut.vtref)
echo "dummy_share_pct = $&dummy_share_pct"
echo "vcsel_share_pct = $&vcsel_share_pct"
echo "on_vds_v = $&on_vds"
echo "on_vdsat_v = $&on_vdsat"
echo "on_margin_mv = $&on_margin_mv"
echo "tail_error_pct = $&tail_error_pct"
echo "tail_v = $&tail_v"
echo "outp_v = $&outp_v"
echo "rail_v = $&rail_v"
echo "vtref_v = $&vtref_v"

* dummy side on, for the VCSEL side's off current
alter vin dc = -0.8
op
let vcsel_off_pct = 100 * i(vsensep) / v(imod_value)
echo "vcsel_off_pct = $&vcsel_off_pct"

* zero input, near balance, where the tail sits lowest
alter vin dc = 0
op
let tail = i(vsensep) + i(vsensen)
let balance_tail_error_pct = 100 * (tail / v(imod_value) - 1)
let balance_tail_v = v(xdut.xout.tail)
let cascode_margin_mv = 1000 * (@n.xcas.nsg13_hv_nmos[vds] - @n.xcas.nsg13_hv_nmos[vdss])
echo "balance_tail_error_pct = $&balance_tail_error_pct"
echo "balance_tail_v = $&balance_tail_v"
echo "balance_cascode_margin_mv = $&cascode_margin_mv"
.endc
.end
