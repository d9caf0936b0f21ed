* Almond VCSEL modulation driver, top level
.subckt almond_top VDD VSS DVDD DIN_P DIN_N OUT_P OUT_N IMSET IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE CMP_CLK CMP_OUT RANGE0 RANGE1

* signal path
xpre1 DIN_P DIN_N P1_P P1_N RAIL IBIAS VSS almond_preamp1
xpre2 P1_P P1_N G_P G_N SWREP RAIL VG_D VSS almond_preamp2
xout OUT_P OUT_N G_P G_N IMSET VTC VTC VCASN RANGE0_H RANGE0_L RANGE1_H RANGE1_L IBIAS VBP VDD VSS almond_output_stage

* replica, rail and current loop
xrep RAIL TREP VOVN DREP DTH VCG IMSET VTC VPTH VNTH VDD VSS almond_replica
xsense OUT_P RAIL DREP DTH VCG VOVN VG_D IBIAS VBP VDD VSS almond_sense
xrail TREP VTREF RAIL IBIAS VBP VDD VSS almond_rail
xvtoi RAIL VOVN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE VG_D GSET GSET IBIAS VDD DVDD VSS almond_vtoi

* calibration comparator and bias
xcmp SWREP VOVN CMP_CLK CMP_OUT IBIAS VDD DVDD VSS almond_comparator
xbias IBIAS VBP VCASN VTREF VPTH VNTH RANGE0_H RANGE0_L RANGE1_H RANGE1_L VDD VSS almond_bias

* range bits to VDD level
xshift0 RANGE0 RANGE0_H RANGE0_L VDD DVDD VSS almond_shift
xshift1 RANGE1 RANGE1_H RANGE1_L VDD DVDD VSS almond_shift
.ends almond_top
