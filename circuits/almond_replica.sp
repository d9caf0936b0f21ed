* Almond replica V_GS - V_TH generator
.subckt almond_replica RAIL TREP VOVN DREP DTH VCG IMSET VTC VPTH VNTH VDD VSS

* replica of one segment's VCSEL-side device, 16 single fingers
* 4/3 of that device's width at 2/3 of its segment's tail puts it at the device's balanced current density in
* every range. Its fingers are the output device's 10.5u, because the current density of the kit's device
* depends on the finger width. The kit draws each instance's length on its own, and M_REP's V_GS moves by about
* 1.2 LSB at 4 mA for a 3 nm longer gate, so M_REP is 16 instances and not one device of 16 fingers.
xmrep1 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep2 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep3 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep4 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep5 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep6 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep7 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep8 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep9 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep10 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep11 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep12 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep13 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep14 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep15 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u
xmrep16 DREP RAIL TREP VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.192p ad=1.995p ps=12.23u pd=10.88u

* replica cascode, its gate from the drain amplifier
* Eight times the old cascode for eight times the current, so its V_GS stays near 1.1 V and the amplifier can
* still lift DREP to 1.45 V at 3.0 V.
xmrepc VDD VCG DREP VSS sg13_hv_nmos w=1760u l=0.45u ng=176 as=337.4p ad=334.4p ps=1847.5u pd=1826.9u

* tail copy, 2/3 of one output segment's tail
* 200 of a segment's 300 bottom fingers, as 20 instances of 10 for the same reason as M_REP. Its cascode sits on
* the reference cascodes' gate at their density, so TBR follows TR and the copy carries what the reference says
* a segment carries.
xmtcr TREP VTC TBR VSS sg13_hv_nmos w=800u l=0.45u ng=200 as=153.2p ad=152p ps=884.6u pd=876u
xmtr1 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr2 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr3 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr4 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr5 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr6 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr7 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr8 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr9 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr10 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr11 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr12 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr13 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr14 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr15 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr16 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr17 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr18 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr19 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u
xmtr20 TBR IMSET VSS VSS sg13_hv_nmos w=60u l=0.5u ng=10 as=11.49p ad=11.4p ps=64.43u pd=63.8u

* threshold device, a regulated diode
* M_REP's length, 24 instances of two 11u fingers. Its gate comes from the diode amplifier, which holds DTH at
* DREP, so M_TH has the VCSEL-side device's balanced V_DS and not its own V_GS.
xmth1 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth2 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth3 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth4 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth5 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth6 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth7 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth8 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth9 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth10 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth11 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth12 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth13 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth14 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth15 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth16 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth17 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth18 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth19 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth20 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth21 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth22 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth23 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u
xmth24 DTH VOVN TREP VSS sg13_hv_nmos w=22u l=0.45u ng=2 as=4.317p ad=4.18p ps=23.7u pd=22.76u

* M_TH's bias, one source and one sink per 88u of M_TH
xmthp1 DTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmthp2 DTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmthp3 DTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmthp4 DTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmthp5 DTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmthp6 DTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M_TH's own sink
* Takes M_TH's current back out of TREP, so M_REP carries the whole tail copy.
xmths1 TREP VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmths2 TREP VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmths3 TREP VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmths4 TREP VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmths5 TREP VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmths6 TREP VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends almond_replica
