* Almond bias, with the cascode and tail references and M_TH's threshold-point current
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

* M_TH's bias, a specific-current reference of the hv PMOS
* M_TH's threshold-point current is a nearly fixed share of the specific current, and over the
* corners the hv PMOS at L = 1u follows it closer than the hv NMOS does. The PNPs' delta V_BE
* (16:1, about 72 mV at 27 C) sets the pair's inversion level, so no resistor corner enters.
* The substrate PNPs are driven at the base, so the pair currents flow as base currents.
* The 2u x 10u emitter keeps the drop across rb below 1 mV.
xq1 VSS S1 VDD pnpMPA a=20p p=24u
xq2a VSS S2 VDD pnpMPA a=20p p=24u
xq2b VSS S2 VDD pnpMPA a=20p p=24u
xq2c VSS S2 VDD pnpMPA a=20p p=24u
xq2d VSS S2 VDD pnpMPA a=20p p=24u
xq2e VSS S2 VDD pnpMPA a=20p p=24u
xq2f VSS S2 VDD pnpMPA a=20p p=24u
xq2g VSS S2 VDD pnpMPA a=20p p=24u
xq2h VSS S2 VDD pnpMPA a=20p p=24u
xq2i VSS S2 VDD pnpMPA a=20p p=24u
xq2j VSS S2 VDD pnpMPA a=20p p=24u
xq2k VSS S2 VDD pnpMPA a=20p p=24u
xq2l VSS S2 VDD pnpMPA a=20p p=24u
xq2m VSS S2 VDD pnpMPA a=20p p=24u
xq2n VSS S2 VDD pnpMPA a=20p p=24u
xq2o VSS S2 VDD pnpMPA a=20p p=24u
xq2p VSS S2 VDD pnpMPA a=20p p=24u

* PMOS pair
* MA at five times MB's width puts MB near an inversion coefficient of 10. MC holds MB's drain a
* fixed step below its source, because MB's drain level moved the current by 6% per volt of VDD.
xma GA GA S1 VDD sg13_hv_pmos w=543u l=1u ng=20 as=111.3p ad=103.2p ps=605.5u pd=550.6u
xmb DB GA S2 VDD sg13_hv_pmos w=108.6u l=1u ng=4 as=28.78p ad=20.63p ps=165u pd=110.1u
xmc NC GA DB DB sg13_hv_pmos w=148u l=1u ng=6 as=35.52p ad=28.12p ps=200.2u pd=150.3u

* NMOS mirror
* L = 10u, because GA follows VDD and the copy's channel-length modulation moved delta V_BE
xmr1 NC NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr2 GA NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr3 VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* VPTH, the pair's current less a fixed share of IBIAS
* The pair's current rises about 4% less than the threshold point from -40 to 85 C. MPF takes a
* flat 1.5 uA out of it, which steepens the slope to fit.
xmpf VPTH VBP VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpv VPTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M_TH's sink reference, from the VPTH leg
* Long L so the sink in the replica does not see DIBL at TREP
xmbp3 VNTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbs VNTH VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* start-up
* MS2 is a weak pull-up. MS1 draws current from GA until NC rises and MS3 pulls START low.
xms2 START VSS VDD VDD sg13_hv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 START NC VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1 GA START VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcw1 GA VSS cparasitic c=20f
xcw2 NC VSS cparasitic c=10f
xcw3 S2 VSS cparasitic c=20f
xcw4 VPTH VSS cparasitic c=20f
xcw5 VNTH VSS cparasitic c=10f
.ends almond_bias
