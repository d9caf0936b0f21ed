* Almond bias, with the cascode and tail references and M_TH's threshold-point current
.subckt almond_bias IBIAS VBP VCASN VTREF VPTH VNTH RANGE0_H RANGE0_L RANGE1_H RANGE1_L VDD VSS

* IBIAS diode, the NMOS unit and gate line of every NMOS sink
* 10u/1u at 50 uA. Every NMOS sink in the IP uses L = 1u and 10u of W per 50 uA.
xmnb IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* The link run at ss_hot, 8 mA stopped on a time step too small at IBIAS, which only gate capacitance held
* against the kicks of every edge. Decoupled.
xcib IBIAS VSS cap_cmim w=20u l=20u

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

* V_TREF, a ratio of VDD selected by the range
* The VCSEL hangs from VDD, so its drain level follows VDD, and a ratio of like units takes the sheet
* corner out. The on device's drain sits lower as I_M rises, while the tail wants V_TREF as high as
* that drain allows, so each range takes its own tap: 16, 14, 13 and 12 of 52 units, 0.92, 0.81,
* 0.75 and 0.69 V at 3.0 V. At 0.69 V in range 0 the tail lost current at every crossing and the
* 4 mA crossing was 46.8% at ss_hot.
xrt1 VDD RT1 VSS rhigh w=1u l=2u
xrt2 RT1 RT2 VSS rhigh w=1u l=2u
xrt3 RT2 RT3 VSS rhigh w=1u l=2u
xrt4 RT3 RT4 VSS rhigh w=1u l=2u
xrt5 RT4 RT5 VSS rhigh w=1u l=2u
xrt6 RT5 RT6 VSS rhigh w=1u l=2u
xrt7 RT6 RT7 VSS rhigh w=1u l=2u
xrt8 RT7 RT8 VSS rhigh w=1u l=2u
xrt9 RT8 RT9 VSS rhigh w=1u l=2u
xrt10 RT9 RT10 VSS rhigh w=1u l=2u
xrt11 RT10 RT11 VSS rhigh w=1u l=2u
xrt12 RT11 RT12 VSS rhigh w=1u l=2u
xrt13 RT12 RT13 VSS rhigh w=1u l=2u
xrt14 RT13 RT14 VSS rhigh w=1u l=2u
xrt15 RT14 RT15 VSS rhigh w=1u l=2u
xrt16 RT15 RT16 VSS rhigh w=1u l=2u
xrt17 RT16 RT17 VSS rhigh w=1u l=2u
xrt18 RT17 RT18 VSS rhigh w=1u l=2u
xrt19 RT18 RT19 VSS rhigh w=1u l=2u
xrt20 RT19 RT20 VSS rhigh w=1u l=2u
xrt21 RT20 RT21 VSS rhigh w=1u l=2u
xrt22 RT21 RT22 VSS rhigh w=1u l=2u
xrt23 RT22 RT23 VSS rhigh w=1u l=2u
xrt24 RT23 RT24 VSS rhigh w=1u l=2u
xrt25 RT24 RT25 VSS rhigh w=1u l=2u
xrt26 RT25 RT26 VSS rhigh w=1u l=2u
xrt27 RT26 RT27 VSS rhigh w=1u l=2u
xrt28 RT27 RT28 VSS rhigh w=1u l=2u
xrt29 RT28 RT29 VSS rhigh w=1u l=2u
xrt30 RT29 RT30 VSS rhigh w=1u l=2u
xrt31 RT30 RT31 VSS rhigh w=1u l=2u
xrt32 RT31 RT32 VSS rhigh w=1u l=2u
xrt33 RT32 RT33 VSS rhigh w=1u l=2u
xrt34 RT33 RT34 VSS rhigh w=1u l=2u
xrt35 RT34 RT35 VSS rhigh w=1u l=2u
xrt36 RT35 TAP0 VSS rhigh w=1u l=2u
xrt37 TAP0 RT37 VSS rhigh w=1u l=2u
xrt38 RT37 TAP1 VSS rhigh w=1u l=2u
xrt39 TAP1 TAP2 VSS rhigh w=1u l=2u
xrt40 TAP2 TAP3 VSS rhigh w=1u l=2u
xrt41 TAP3 RT41 VSS rhigh w=1u l=2u
xrt42 RT41 RT42 VSS rhigh w=1u l=2u
xrt43 RT42 RT43 VSS rhigh w=1u l=2u
xrt44 RT43 RT44 VSS rhigh w=1u l=2u
xrt45 RT44 RT45 VSS rhigh w=1u l=2u
xrt46 RT45 RT46 VSS rhigh w=1u l=2u
xrt47 RT46 RT47 VSS rhigh w=1u l=2u
xrt48 RT47 RT48 VSS rhigh w=1u l=2u
xrt49 RT48 RT49 VSS rhigh w=1u l=2u
xrt50 RT49 RT50 VSS rhigh w=1u l=2u
xrt51 RT50 RT51 VSS rhigh w=1u l=2u
xrt52 RT51 VSS VSS rhigh w=1u l=2u

* tap select, a pass tree on the range bits
* VTREF drives only the rail OTA's follower gate and its capacitor, so the switches carry no current.
xsa0 TAP0 RANGE0_L MUXA VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa1 TAP1 RANGE0_H MUXA VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb0 TAP2 RANGE0_L MUXB VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb1 TAP3 RANGE0_H MUXB VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsc0 MUXA RANGE1_L VTREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsc1 MUXB RANGE1_H VTREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xct VTREF VSS cap_cmim w=20u l=20u
xcwt VTREF VSS cparasitic c=20f

* M_TH's bias, a specific-current reference of the hv PMOS
* M_TH's threshold-point current is a nearly fixed share of the specific current, and over the
* corners the hv PMOS follows it more closely than the hv NMOS does. The PNPs' delta V_BE
* (16:1, about 72 mV at 27 C) sets the pair MA/MB at a fixed inversion level, so no resistor
* corner enters.

* delta V_BE
* The 2u x 20u emitters keep the base-current drop across rb small, because it moved the bias
* by 1.3% between the hbt corners with half the emitter area.
xq1 VSS VSS E1 pnpMPA a=40p p=44u
xq2a VSS VSS E2 pnpMPA a=40p p=44u
xq2b VSS VSS E2 pnpMPA a=40p p=44u
xq2c VSS VSS E2 pnpMPA a=40p p=44u
xq2d VSS VSS E2 pnpMPA a=40p p=44u
xq2e VSS VSS E2 pnpMPA a=40p p=44u
xq2f VSS VSS E2 pnpMPA a=40p p=44u
xq2g VSS VSS E2 pnpMPA a=40p p=44u
xq2h VSS VSS E2 pnpMPA a=40p p=44u
xq2i VSS VSS E2 pnpMPA a=40p p=44u
xq2j VSS VSS E2 pnpMPA a=40p p=44u
xq2k VSS VSS E2 pnpMPA a=40p p=44u
xq2l VSS VSS E2 pnpMPA a=40p p=44u
xq2m VSS VSS E2 pnpMPA a=40p p=44u
xq2n VSS VSS E2 pnpMPA a=40p p=44u
xq2o VSS VSS E2 pnpMPA a=40p p=44u
xq2p VSS VSS E2 pnpMPA a=40p p=44u

* PNP currents and level shift to the pair
* MI1 and MI2 are long and in strong inversion, because 1% between them moves the bias by 18%.
* MD1 and MD2 lift delta V_BE to the pair's sources. They leave the PNPs at ground, since PNPs
* driven at the base from VDD stopped the whole driver's operating point from converging.
xmin ISRC IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmip ISRC ISRC VDD VDD sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xmi1 F1 ISRC VDD VDD sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xmi2 F2 ISRC VDD VDD sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xmd1 E1 E1 F1 F1 sg13_hv_pmos w=240u l=10u ng=12 as=51.6p ad=45.6p ps=285.2u pd=244.6u
xmd2 E2 E2 F2 F2 sg13_hv_pmos w=240u l=10u ng=12 as=51.6p ad=45.6p ps=285.2u pd=244.6u

* PMOS pair
* MA at five times MB's width. Both share a well tied to F1, because with the well at VDD the
* body effect took the headroom of the mirror copy at GA at 85 C.
xma GA GA F2 F1 sg13_hv_pmos w=614.2u l=2u ng=20 as=125.9p ad=116.7p ps=683.8u pd=621.8u
xmb NC GA F1 F1 sg13_hv_pmos w=122.84u l=2u ng=4 as=32.55p ad=23.34p ps=186.4u pd=124.4u

* NMOS mirror
* L = 10u. Longer units matched better but slowed the start-up past 3 us.
xmr1a NC NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr1b NC NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr2a GA NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr2b GA NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr3a VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr3b VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr3c VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr3d VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* VPTH, twice the pair's current less a fixed share of IBIAS
* The pair's current rises 52% from -40 to 85 C against the threshold point's 82%. MPF takes a
* flat 9.6 uA, a ratio of IBIAS through VBP, out of it, which makes up the slope.
* MPF feeds VPTH through the wide diode MPS. Below 9.6 uA of mirror current MPS and MPV share it
* 16:1, so MPV never turns off. Fed straight into VPTH, MPF held VPTH at VDD over the lower third
* of the reference's range, M_TH's legs floated there, and the driver's operating point failed.
* MPF is 7.1u to make up for its lower V_DS.
xmpf FLAT VBP VDD VDD sg13_hv_pmos w=7.1u l=1u ng=1 as=2.41p ad=2.41p ps=14.88u pd=14.88u
xmps VPTH VPTH FLAT FLAT sg13_hv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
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
xcw3 F1 VSS cparasitic c=20f
xcw4 VPTH VSS cparasitic c=20f
xcw5 VNTH VSS cparasitic c=10f
xcw6 FLAT VSS cparasitic c=10f
.ends almond_bias
