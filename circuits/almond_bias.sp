* Almond bias, with the cascode and tail references and M_TH's beta multiplier
.subckt almond_bias IBIAS VBP VCASN VTREF VPTH VNTH VDD VSS

* IBIAS diode, the NMOS unit and gate line of every NMOS sink
* 10u/1u at 50 uA. Every NMOS sink in the IP uses L = 1u and 10u of W per 50 uA.
xmnb IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS unit
xmnp VBP IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb VBP VBP VDD VDD sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* cascode gate, about 0.3 V below VDD
* The dummy side's drain level sets the pair's balance through DIBL. A 0.6 V drop left the
* crossing at 12 mA near 42%, and 0.3 V brought it to 48%.
xrc VDD VCASN VSS rppd w=0.5u l=23u
xmnc VCASN IBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* Each switching edge kicks the dummy cascode's gate through its 220u of gate, and with only the 12k
* resistor to hold it the dummy side lost current for a few bits. Decoupled to VDD, which it follows.
xcasn VDD VCASN cap_cmim w=36.5u l=36.5u

* V_TREF, 3/13 of VDD, 0.69 V at 3.0 V
* The VCSEL hangs from VDD, so its drain level follows VDD, and a ratio of like units takes the
* sheet corner out. Above 0.69 V at ss_hot, 12 mA more of I_M goes to the dummy, and below it
* the tail leaves compliance at the crossing.
xrt1 VDD RT1 VSS rhigh w=1u l=8u
xrt2 RT1 RT2 VSS rhigh w=1u l=8u
xrt3 RT2 RT3 VSS rhigh w=1u l=8u
xrt4 RT3 RT4 VSS rhigh w=1u l=8u
xrt5 RT4 RT5 VSS rhigh w=1u l=8u
xrt6 RT5 RT6 VSS rhigh w=1u l=8u
xrt7 RT6 RT7 VSS rhigh w=1u l=8u
xrt8 RT7 RT8 VSS rhigh w=1u l=8u
xrt9 RT8 RT9 VSS rhigh w=1u l=8u
xrt10 RT9 VTREF VSS rhigh w=1u l=8u
xrt11 VTREF RT11 VSS rhigh w=1u l=8u
xrt12 RT11 RT12 VSS rhigh w=1u l=8u
xrt13 RT12 VSS VSS rhigh w=1u l=8u
xct VTREF VSS cap_cmim w=20u l=20u
xcwt VTREF VSS cparasitic c=20f

* beta multiplier of M_TH's device
* K = 4, and R_BETA sets the density at which M_TH's V_GS meets vth at tt
xmb1 NB1 NB1 VSS VSS sg13_hv_nmos w=88u l=0.45u ng=8 as=20.02p ad=16.72p ps=113.6u pd=91.04u
xmb2 VPTH NB1 SB VSS sg13_hv_nmos w=352u l=0.45u ng=32 as=70.18p ad=66.88p ps=386.8u pd=364.2u
xrbeta SB VSS VSS rppd w=0.5u l=6u
xmbp1 VPTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbp2 NB1 VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M_TH's sink reference, from the same PMOS leg
* Long L so the sink in the replica does not see DIBL at TREP
xmbp3 VNTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbs VNTH VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* start-up
* MS2 is a weak pull-up. Once NB1 rises, MS3 pulls START low and MS1 lets go.
xms2 START VSS VDD VDD sg13_hv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 START NB1 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=61.04u pd=41.52u
xms1 VPTH START NB1 VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends almond_bias
