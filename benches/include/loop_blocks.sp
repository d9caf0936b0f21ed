* The blocks of almond_top with every loop open: FB apart from TREP, GSET apart from OPOUT, the replica
* cascode's gate VCG apart from the drain amplifier's output VCG_AMP, M_TH's gate VOVN_GATE apart from VOVN,
* and the reference cascodes' gate VTC_REF apart from the tail servo's output VTC.
* A loop bench closes the loops it does not measure and breaks the other with its probe.

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias vdd ibias 50u
imset vdd imset {imod/100}
vld vld 0 {vdd}
.include outputs.sp

.include idle.sp

xpre1 dinp dinn p1_p p1_n rail ibias 0 almond_preamp1
xpre2 p1_p p1_n g_p g_n swrep rail vg_d 0 almond_preamp2
xout outp outn g_p g_n imset vtc vtc_ref vcasn range0_h range0_l range1_h range1_l ibias vbp vdd 0 almond_output_stage
xrep rail trep vovn_gate drep dth vcg imset vtc vpth vnth vdd 0 almond_replica
xsense outp rail drep dth vcg_amp vovn vg_d ibias vbp vdd 0 almond_sense
xrail fb vtref rail ibias vbp vdd 0 almond_rail
xvtoi rail vovn trim0 trim1 trim2 trim3 trim4 done vg_d opout gset ibias vdd dvdd 0 almond_vtoi
xcmp swrep vovn cmp_clk cmp_out ibias vdd dvdd 0 almond_comparator
xbias ibias vbp vcasn vtref vpth vnth range0_h range0_l range1_h range1_l vdd 0 almond_bias

.include range.sp
xshift0 range0 range0_h range0_l vdd dvdd 0 almond_shift
xshift1 range1 range1_h range1_l vdd dvdd 0 almond_shift
