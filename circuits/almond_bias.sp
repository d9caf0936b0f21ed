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

* V_TREF, 25 uA into 38k
* Fixed for the crossing instant at ss_hot, 12 mA
xmpt VTREF VBP VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrt VTREF VSS VSS rppd w=0.5u l=73u
xct VTREF VSS cap_cmim w=10u l=10u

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
