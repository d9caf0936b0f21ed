* Almond replica V_GS - V_TH generator
.subckt almond_replica RAIL TREP VOVN DREP DTH VCG IMSET VTC VPTH VNTH VDD VSS

* replica of one segment's VCSEL-side device
* A sixth of its width at a twelfth of its segment's tail puts it at that device's balanced current density
* in every range. Its fingers are the output device's 10.5u, because the current density of the kit's
* device depends on the finger width.
xmrep DREP RAIL TREP VSS sg13_hv_nmos w=21u l=0.45u ng=2 as=7.14p ad=3.99p ps=43.36u pd=21.76u

* replica cascode, its gate from the drain amplifier
* Wide, so its V_GS stays near 1.1 V and the amplifier can still lift DREP to 1.45 V at 3.0 V.
xmrepc VDD VCG DREP VSS sg13_hv_nmos w=220u l=0.45u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u

* tail copy, 1/12 of one output segment's tail
* 25 of a segment's 300 bottom fingers. Its cascode sits on the reference cascodes' gate at their density,
* so TBR follows TR and the copy carries what the reference says a segment carries.
xmtcr TREP VTC TBR VSS sg13_hv_nmos w=100u l=0.45u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u
xmtr TBR IMSET VSS VSS sg13_hv_nmos w=150u l=0.5u ng=25 as=29.4p ad=29.4p ps=165.8u pd=165.8u

* threshold device, a regulated diode
* M_REP's length at four times its area. Its gate comes from the diode amplifier, which holds DTH at DREP,
* so M_TH has the VCSEL-side device's balanced V_DS and not its own V_GS.
xmth DTH VOVN TREP VSS sg13_hv_nmos w=88u l=0.45u ng=8 as=20.02p ad=16.72p ps=113.6u pd=91.04u
xmthp DTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M_TH's own sink
* Takes M_TH's current back out of TREP, so M_REP carries the whole tail copy.
xmths TREP VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends almond_replica
