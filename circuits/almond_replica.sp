* Almond replica V_GS - V_TH generator
.subckt almond_replica RAIL TREP VOVN IMSET VTC VCASN VPTH VNTH VDD VSS

* replica of one output device at I_M/20
* W_out/10 at I_M/20 puts it at the pair's balanced current density
xmrep DREP RAIL TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u
* Cascode at a tenth of the pair's density, so DREP sits about 0.7 V_OV above the output drains
* and M_REP sees their balanced V_DS. V_OV moves by 5% between V_DS of 0.34 and 0.68 V.
xmrepc VDD VCASN DREP VSS sg13_hv_nmos w=220u l=0.45u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u

* tail copy, 1/20 of the output tail
xmtcr TREP VTC TBR VSS sg13_hv_nmos w=40u l=0.45u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xmtr TBR IMSET VSS VSS sg13_hv_nmos w=160u l=0.5u ng=5 as=35.2p ad=35.2p ps=194.2u pd=194.2u

* threshold device
* M_REP's length at four times its area, biased where V_GS meets vth
xmth VOVN VOVN TREP VSS sg13_hv_nmos w=88u l=0.45u ng=8 as=20.02p ad=16.72p ps=113.6u pd=91.04u
xmthp VOVN VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M_TH's own sink
* Takes M_TH's current back out of TREP, so M_REP carries the whole tail copy.
xmths TREP VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads
xcw1 TREP VSS cparasitic c=20f
xcw2 VOVN VSS cparasitic c=20f
.ends almond_replica
