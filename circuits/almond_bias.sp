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
* (96:1, about 118 mV at 27 C) sets the pair MA/MB at a fixed inversion level, so no resistor
* corner enters. Every offset in the level shift and the pair adds to delta V_BE. At 16:1 the bias
* moved 9% per mV of such an offset at ss_cold, and 96:1 brings that under 4%, because the pair
* sits further into moderate inversion. The NMOS mirror's ratio error counts for less likewise.

* delta V_BE
* The 2u x 20u emitters keep the base-current drop across rb small, because it moved the bias
* by 1.3% between the hbt corners with half the emitter area.
xq1 VSS VSS E1 pnpMPA a=40p p=44u
xq2_01 VSS VSS E2 pnpMPA a=40p p=44u
xq2_02 VSS VSS E2 pnpMPA a=40p p=44u
xq2_03 VSS VSS E2 pnpMPA a=40p p=44u
xq2_04 VSS VSS E2 pnpMPA a=40p p=44u
xq2_05 VSS VSS E2 pnpMPA a=40p p=44u
xq2_06 VSS VSS E2 pnpMPA a=40p p=44u
xq2_07 VSS VSS E2 pnpMPA a=40p p=44u
xq2_08 VSS VSS E2 pnpMPA a=40p p=44u
xq2_09 VSS VSS E2 pnpMPA a=40p p=44u
xq2_10 VSS VSS E2 pnpMPA a=40p p=44u
xq2_11 VSS VSS E2 pnpMPA a=40p p=44u
xq2_12 VSS VSS E2 pnpMPA a=40p p=44u
xq2_13 VSS VSS E2 pnpMPA a=40p p=44u
xq2_14 VSS VSS E2 pnpMPA a=40p p=44u
xq2_15 VSS VSS E2 pnpMPA a=40p p=44u
xq2_16 VSS VSS E2 pnpMPA a=40p p=44u
xq2_17 VSS VSS E2 pnpMPA a=40p p=44u
xq2_18 VSS VSS E2 pnpMPA a=40p p=44u
xq2_19 VSS VSS E2 pnpMPA a=40p p=44u
xq2_20 VSS VSS E2 pnpMPA a=40p p=44u
xq2_21 VSS VSS E2 pnpMPA a=40p p=44u
xq2_22 VSS VSS E2 pnpMPA a=40p p=44u
xq2_23 VSS VSS E2 pnpMPA a=40p p=44u
xq2_24 VSS VSS E2 pnpMPA a=40p p=44u
xq2_25 VSS VSS E2 pnpMPA a=40p p=44u
xq2_26 VSS VSS E2 pnpMPA a=40p p=44u
xq2_27 VSS VSS E2 pnpMPA a=40p p=44u
xq2_28 VSS VSS E2 pnpMPA a=40p p=44u
xq2_29 VSS VSS E2 pnpMPA a=40p p=44u
xq2_30 VSS VSS E2 pnpMPA a=40p p=44u
xq2_31 VSS VSS E2 pnpMPA a=40p p=44u
xq2_32 VSS VSS E2 pnpMPA a=40p p=44u
xq2_33 VSS VSS E2 pnpMPA a=40p p=44u
xq2_34 VSS VSS E2 pnpMPA a=40p p=44u
xq2_35 VSS VSS E2 pnpMPA a=40p p=44u
xq2_36 VSS VSS E2 pnpMPA a=40p p=44u
xq2_37 VSS VSS E2 pnpMPA a=40p p=44u
xq2_38 VSS VSS E2 pnpMPA a=40p p=44u
xq2_39 VSS VSS E2 pnpMPA a=40p p=44u
xq2_40 VSS VSS E2 pnpMPA a=40p p=44u
xq2_41 VSS VSS E2 pnpMPA a=40p p=44u
xq2_42 VSS VSS E2 pnpMPA a=40p p=44u
xq2_43 VSS VSS E2 pnpMPA a=40p p=44u
xq2_44 VSS VSS E2 pnpMPA a=40p p=44u
xq2_45 VSS VSS E2 pnpMPA a=40p p=44u
xq2_46 VSS VSS E2 pnpMPA a=40p p=44u
xq2_47 VSS VSS E2 pnpMPA a=40p p=44u
xq2_48 VSS VSS E2 pnpMPA a=40p p=44u
xq2_49 VSS VSS E2 pnpMPA a=40p p=44u
xq2_50 VSS VSS E2 pnpMPA a=40p p=44u
xq2_51 VSS VSS E2 pnpMPA a=40p p=44u
xq2_52 VSS VSS E2 pnpMPA a=40p p=44u
xq2_53 VSS VSS E2 pnpMPA a=40p p=44u
xq2_54 VSS VSS E2 pnpMPA a=40p p=44u
xq2_55 VSS VSS E2 pnpMPA a=40p p=44u
xq2_56 VSS VSS E2 pnpMPA a=40p p=44u
xq2_57 VSS VSS E2 pnpMPA a=40p p=44u
xq2_58 VSS VSS E2 pnpMPA a=40p p=44u
xq2_59 VSS VSS E2 pnpMPA a=40p p=44u
xq2_60 VSS VSS E2 pnpMPA a=40p p=44u
xq2_61 VSS VSS E2 pnpMPA a=40p p=44u
xq2_62 VSS VSS E2 pnpMPA a=40p p=44u
xq2_63 VSS VSS E2 pnpMPA a=40p p=44u
xq2_64 VSS VSS E2 pnpMPA a=40p p=44u
xq2_65 VSS VSS E2 pnpMPA a=40p p=44u
xq2_66 VSS VSS E2 pnpMPA a=40p p=44u
xq2_67 VSS VSS E2 pnpMPA a=40p p=44u
xq2_68 VSS VSS E2 pnpMPA a=40p p=44u
xq2_69 VSS VSS E2 pnpMPA a=40p p=44u
xq2_70 VSS VSS E2 pnpMPA a=40p p=44u
xq2_71 VSS VSS E2 pnpMPA a=40p p=44u
xq2_72 VSS VSS E2 pnpMPA a=40p p=44u
xq2_73 VSS VSS E2 pnpMPA a=40p p=44u
xq2_74 VSS VSS E2 pnpMPA a=40p p=44u
xq2_75 VSS VSS E2 pnpMPA a=40p p=44u
xq2_76 VSS VSS E2 pnpMPA a=40p p=44u
xq2_77 VSS VSS E2 pnpMPA a=40p p=44u
xq2_78 VSS VSS E2 pnpMPA a=40p p=44u
xq2_79 VSS VSS E2 pnpMPA a=40p p=44u
xq2_80 VSS VSS E2 pnpMPA a=40p p=44u
xq2_81 VSS VSS E2 pnpMPA a=40p p=44u
xq2_82 VSS VSS E2 pnpMPA a=40p p=44u
xq2_83 VSS VSS E2 pnpMPA a=40p p=44u
xq2_84 VSS VSS E2 pnpMPA a=40p p=44u
xq2_85 VSS VSS E2 pnpMPA a=40p p=44u
xq2_86 VSS VSS E2 pnpMPA a=40p p=44u
xq2_87 VSS VSS E2 pnpMPA a=40p p=44u
xq2_88 VSS VSS E2 pnpMPA a=40p p=44u
xq2_89 VSS VSS E2 pnpMPA a=40p p=44u
xq2_90 VSS VSS E2 pnpMPA a=40p p=44u
xq2_91 VSS VSS E2 pnpMPA a=40p p=44u
xq2_92 VSS VSS E2 pnpMPA a=40p p=44u
xq2_93 VSS VSS E2 pnpMPA a=40p p=44u
xq2_94 VSS VSS E2 pnpMPA a=40p p=44u
xq2_95 VSS VSS E2 pnpMPA a=40p p=44u
xq2_96 VSS VSS E2 pnpMPA a=40p p=44u

* PNP currents and level shift to the pair
* MD1 and MD2 lift delta V_BE to the pair's sources. They leave the PNPs at ground, since PNPs
* driven at the base from VDD stopped the whole driver's operating point from converging.
* ISRC takes two copies of IBIAS, since the copy's offset reaches VPTH through the flat current.
* MIP and MI stay at L = 20u. At 40u the charging of ISRC's gate line set the start-up time.
xmina ISRC IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xminb ISRC IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmipa ISRC ISRC VDD VDD sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xmipb ISRC ISRC VDD VDD sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xmi1 F1 ISRC VDD VDD sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xmi2 F2 ISRC VDD VDD sg13_hv_pmos w=80u l=20u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xmd1a E1 E1 F1 F1 sg13_hv_pmos w=240u l=10u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u
xmd1b E1 E1 F1 F1 sg13_hv_pmos w=240u l=10u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u
xmd2a E2 E2 F2 F2 sg13_hv_pmos w=240u l=10u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u
xmd2b E2 E2 F2 F2 sg13_hv_pmos w=240u l=10u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u

* PMOS pair
* MA is ten units and MB two, all alike. Both share a well tied to F1, because with the well at
* VDD the body effect took the headroom of the mirror copy at GA at 85 C.
xmaa GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmab GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmac GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmad GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmae GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmaf GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmag GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmah GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmai GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmaj GA GA F2 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmba NC GA F1 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u
xmbb NC GA F1 F1 sg13_hv_pmos w=49.9u l=5u ng=2 as=16.966p ad=9.481p ps=101.16u pd=50.66u

* NMOS mirror
* Its ratio moves the bias about five times over. The units are square so that NC stays low enough
* for MB at 85 C, and 28u long, since a unit's current offset falls with its length only. The four
* copies to VPTH carry little of the mismatch and are small, which keeps NC's capacitance down.
xmr1a NC NC VSS VSS sg13_hv_nmos w=28u l=28u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u
xmr1b NC NC VSS VSS sg13_hv_nmos w=28u l=28u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u
xmr2a GA NC VSS VSS sg13_hv_nmos w=28u l=28u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u
xmr2b GA NC VSS VSS sg13_hv_nmos w=28u l=28u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u
xmr3a VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr3b VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr3c VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmr3d VPTH NC VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* range step of M_TH's bias
* The replica reads the overdrive higher as the range's V_TREF tap comes down, and more current
* in M_TH lifts its V_GS to make up for it. Each stack of fourteen 2u/2u units adds about 2.5% to
* the VPTH current, one on RANGE0_H and two on RANGE1_H. The switch sits at the foot, where its
* gate has the full VDD.
xmt0a_01 VPTH NC STEP0A_1 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_02 STEP0A_1 NC STEP0A_2 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_03 STEP0A_2 NC STEP0A_3 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_04 STEP0A_3 NC STEP0A_4 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_05 STEP0A_4 NC STEP0A_5 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_06 STEP0A_5 NC STEP0A_6 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_07 STEP0A_6 NC STEP0A_7 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_08 STEP0A_7 NC STEP0A_8 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_09 STEP0A_8 NC STEP0A_9 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_10 STEP0A_9 NC STEP0A_10 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_11 STEP0A_10 NC STEP0A_11 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_12 STEP0A_11 NC STEP0A_12 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_13 STEP0A_12 NC STEP0A_13 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0a_14 STEP0A_13 NC FOOT0A VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw0a FOOT0A RANGE0_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_01 VPTH NC STEP1A_1 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_02 STEP1A_1 NC STEP1A_2 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_03 STEP1A_2 NC STEP1A_3 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_04 STEP1A_3 NC STEP1A_4 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_05 STEP1A_4 NC STEP1A_5 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_06 STEP1A_5 NC STEP1A_6 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_07 STEP1A_6 NC STEP1A_7 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_08 STEP1A_7 NC STEP1A_8 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_09 STEP1A_8 NC STEP1A_9 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_10 STEP1A_9 NC STEP1A_10 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_11 STEP1A_10 NC STEP1A_11 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_12 STEP1A_11 NC STEP1A_12 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_13 STEP1A_12 NC STEP1A_13 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1a_14 STEP1A_13 NC FOOT1A VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw1a FOOT1A RANGE1_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_01 VPTH NC STEP1B_1 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_02 STEP1B_1 NC STEP1B_2 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_03 STEP1B_2 NC STEP1B_3 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_04 STEP1B_3 NC STEP1B_4 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_05 STEP1B_4 NC STEP1B_5 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_06 STEP1B_5 NC STEP1B_6 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_07 STEP1B_6 NC STEP1B_7 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_08 STEP1B_7 NC STEP1B_8 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_09 STEP1B_8 NC STEP1B_9 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_10 STEP1B_9 NC STEP1B_10 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_11 STEP1B_10 NC STEP1B_11 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_12 STEP1B_11 NC STEP1B_12 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_13 STEP1B_12 NC STEP1B_13 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1b_14 STEP1B_13 NC FOOT1B VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmw1b FOOT1B RANGE1_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VPTH, twice the pair's current less a fixed share of IBIAS
* The pair's current rises less from -40 to 85 C than the threshold point's 82%. MPF takes a
* flat current, a ratio of IBIAS through ISRC, out of it, which makes up the slope. MPF is long
* like MIP, since at L = 1u from VBP its offset was a large part of the bias mismatch.
* MPF feeds VPTH through the wide diode MPS. Below MPF's current MPS and MPV share the mirror
* current 16:1, so MPV never turns off. Fed straight into VPTH, MPF held VPTH at VDD over the
* lower third of the reference's range, M_TH's legs floated there, and the driver's operating
* point failed.
xmpfa FLAT ISRC VDD VDD sg13_hv_pmos w=13.95u l=20u ng=1 as=4.743p ad=4.743p ps=28.58u pd=28.58u
xmpfb FLAT ISRC VDD VDD sg13_hv_pmos w=13.95u l=20u ng=1 as=4.743p ad=4.743p ps=28.58u pd=28.58u
xmps VPTH VPTH FLAT FLAT sg13_hv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xmpv VPTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M_TH's sink reference, from the VPTH leg
* Long L so the sink in the replica does not see DIBL at TREP
xmbp3 VNTH VPTH VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbs VNTH VNTH VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* start-up
* MS2 is a weak pull-up. MS1 draws current from GA until NC rises and MS3 pulls START low.
* Below about 1.6 V of VDD the core cannot reach its operating point. With MS3 at 1u/2u and MS1 at
* 1u/1u, START then ran a relaxation of about 1 us period, some 200 cycles on a 1 ms supply ramp,
* which held the start-up bench to 30 to 40 ns steps there. MS3 at 4u/1u holds START firmly low
* once NC is up, MS1 at 1u/4u kicks GA more gently, and 0.5 pF slows START's rise: 5 cycles at
* ff_cold and 1 at ss_cold on the same ramp, and START ends near 10 mV.
xms2 START VSS VDD VDD sg13_hv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 START NC VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1 GA START VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs START VSS cap_cmim w=18u l=18u

* wire loads
xcw1 GA VSS cparasitic c=20f
xcw2 NC VSS cparasitic c=20f
xcw3 F1 VSS cparasitic c=20f
xcw4 VPTH VSS cparasitic c=20f
xcw5 VNTH VSS cparasitic c=10f
xcw6 FLAT VSS cparasitic c=10f
xcw7 ISRC VSS cparasitic c=20f
xcw8 E2 VSS cparasitic c=20f
.ends almond_bias
