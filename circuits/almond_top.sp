* Almond VCSEL modulation driver, top level
.subckt almond_top VDD VSS DVDD DIN_P DIN_N OUT_P OUT_N IMSET IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE CMP_CLK CMP_OUT

* signal path
xpre1 DIN_P DIN_N P1_P P1_N RAIL IBIAS VSS almond_preamp1
xpre2 P1_P P1_N G_P G_N SWREP RAIL VG_D VSS almond_preamp2
xout OUT_P OUT_N G_P G_N IMSET VTC VCASN VDD VSS almond_output_stage

* replica, rail and current loop
xrep RAIL TREP VOVN DREP DTH VCG IMSET VTC VPTH VNTH VDD VSS almond_replica
xsense OUT_P RAIL DREP DTH VCG VOVN VG_D IBIAS VBP VDD VSS almond_sense
xrail TREP VTREF RAIL IBIAS VBP VDD VSS almond_rail
xvtoi RAIL VOVN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE VG_D GSET GSET IBIAS VDD DVDD VSS almond_vtoi

* calibration comparator and bias
xcmp SWREP VOVN CMP_CLK CMP_OUT IBIAS VDD DVDD VSS almond_comparator
xbias IBIAS VBP VCASN VTREF VPTH VNTH VDD VSS almond_bias
.ends almond_top
