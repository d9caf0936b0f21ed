* Almond output pair in two segments over their cascoded tails
.subckt almond_output_stage OUT_P OUT_N G_P G_N IMSET VTC VTC_REF VCASN RANGE0_H RANGE0_L RANGE1_H RANGE1_L VBN VBP VDD VSS

* segment 0, always on
* 126u a side puts the 4 mA eye on half the tail capacitance of one 252u pair and keeps the off side
* near 2% of I_M at ss_hot. The VCSEL side is 10% wider than the dummy side, because the VCSEL network
* loads OUT_P more than the cascode loads DUM. Its fingers are M_REP's 10.5u.
* Both the VCSEL side and the tail are drawn as arrays, and split here into instances, because the kit
* draws each instance's length on its own. Each instance carries its share of the array's junctions.
xmpa OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpb OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpc OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpd OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpe OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpf OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpg OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmph OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpi OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpj OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpk OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmpl OUT_P G_P TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
* The dummy side is 11 single-finger instances too. With both segments on, the summed currents' balance holds
* segment 0 off its own balance by segment 1's pair offset, and one instance's length draw moved the code
* by 0.29 LSB at 6.6 mA. Each instance carries an eleventh of the array's junctions.
xmna DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmnb DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmnc DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmnd DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmne DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmnf DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmng DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmnh DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmni DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmnj DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmnk DUM G_N TAIL VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmtc TAIL VTB TB VSS sg13_hv_nmos w=400u l=0.45u ng=100 as=77.2p ad=76p ps=446.6u pd=438u
xmt_1 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_2 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_3 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_4 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_5 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_6 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_7 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_8 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_9 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_10 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_11 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_12 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_13 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_14 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_15 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_16 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_17 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_18 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_19 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt_20 TB IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u

* segment 1, on from range 1 up
* Its gates load G_P and G_N in every range. Idle, its cascode gate is held at VSS and the tail floats.
xmp1a OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1b OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1c OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1d OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1e OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1f OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1g OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1h OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1i OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1j OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1k OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmp1l OUT_P G_P TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.257p ad=1.995p ps=12.68u pd=10.88u
xmn1a DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1b DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1c DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1d DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1e DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1f DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1g DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1h DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1i DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1j DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmn1k DUM G_N TAIL1 VSS sg13_hv_nmos w=10.5u l=0.45u ng=1 as=2.138p ad=2.138p ps=11.86u pd=11.86u
xmtc1 TAIL1 VTB1 TB1 VSS sg13_hv_nmos w=400u l=0.45u ng=100 as=77.2p ad=76p ps=446.6u pd=438u
xmt1_1 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_2 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_3 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_4 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_5 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_6 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_7 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_8 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_9 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_10 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_11 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_12 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_13 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_14 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_15 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_16 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_17 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_18 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_19 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u
xmt1_20 TB1 IMSET VSS VSS sg13_hv_nmos w=90u l=0.5u ng=15 as=17.19p ad=17.1p ps=96.33u pd=95.7u

* segment 1 cascode gate, passed when either range bit is high
xsg1a VTB RANGE0_H VTB1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsg1b VTB RANGE1_H VTB1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsd1a VTB1 RANGE0_L SD1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsd1b SD1 RANGE1_L VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dummy-side cascode
xmcas OUT_N VCASN DUM VSS sg13_hv_nmos w=220u l=0.45u ng=22 as=44.8p ad=41.8p ps=248.96u pd=228.36u

* reference, one unit per active segment
* Each unit is a hundredth of a segment's tail in bottom fingers, so the IMSET current splits over the
* active units and I_M stays 100 IMSET in every range. Unit 1 is switched at its drain. The cascodes'
* gate VTC_REF is joined to VTC at the top level, and the servo's loop bench breaks it there.
xmcr IMSET VTC_REF TR VSS sg13_hv_nmos w=12u l=0.45u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmtr TR IMSET VSS VSS sg13_hv_nmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u
xsr1a IMSET RANGE0_H RD1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsr1b IMSET RANGE1_H RD1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcr1 RD1 VTC_REF TR1 VSS sg13_hv_nmos w=12u l=0.45u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmtr1 TR1 IMSET VSS VSS sg13_hv_nmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u

* tail cascode bias from one bottom finger's current
* MCB at four times that current puts TB near 0.3 V at the top of each range.
xmtb PB IMSET VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmbd PB PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbm VTB PB VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcb VTB VTB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reference servo
* TAIL sits at 0.40 to 0.45 V at balance at ss_hot, 3.0 V, where the tail cascode is out of saturation and
* TB falls below TR. A mirror read at its reference's drain level was 3.8% low there. The servo moves the
* reference cascodes' gate VTC until TR equals TB, so the reference bottom sees the tail bottom's V_DS and the
* IMSET line carries whatever gate voltage the tail needs. Moving the tail cascode's own gate instead pushed
* it into triode and cost 0.7 points of crossing at 12 mA.
* PMOS followers lift TB and TR by about 1 V into an NMOS pair, so VTC can reach the 1.5 V it needs.
* The servo runs from IBIAS and not from IMSET. With its tail on the IMSET line, a start with VTC low let
* IMSET rise without bound, and the tail then held VTC low.
xmf1 VSS TB LIFT_B VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmf2 VSS TR LIFT_R VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfs1 LIFT_B VBP VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA
xmfs2 LIFT_R VBP VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA
xma1 MIRS LIFT_B SERVO_T VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xma2 SERVO_OUT LIFT_R SERVO_T VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmat SERVO_T VBN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xmm1 MIRS MIRS VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmm2 SERVO_OUT MIRS VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output follower
* The pair's common source sits near 0.9 V at ff_cold, so the OTA's output runs a V_GS above VTC, where
* both output devices stay saturated. Driving VTC directly left the pair's output device at 0.25 V of
* V_DS and TB 21 mV below TR.
xmsf VDD SERVO_OUT VTC VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmss VTC VBN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA

* start-up clamp
* With VTC low the replica's tail copy is off, RAIL and the tail stay off, and TB = TR = 0 satisfies the
* servo, which the operating point found at ss_cold. IMSET then rises and lifts VTB, and this follower pulls
* VTC up from it. In operation VTB sits at most 0.3 V above VTC, well below a threshold, so the follower is off.
xmcl VDD VTB VTC VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate line decoupling
* TAIL's dip at every edge kicks the gate lines through the tail devices' Cgd. The servo's dominant
* pole sits on its output node, and VTC, which drives only static devices, keeps a small capacitor.
* The kit allows at most 5625 um2 in one MIM device, so each 81.6u square is drawn as two of 57.7u.
xcbg1 IMSET VSS cap_cmim w=57.7u l=57.7u
xcbg2 IMSET VSS cap_cmim w=57.7u l=57.7u
xcbt2 VTB VSS cap_cmim w=57.7u l=57.7u
xcbt3 VTB VSS cap_cmim w=57.7u l=57.7u
xcbt1 VTB1 VSS cap_cmim w=57.7u l=57.7u
* One square on the servo's output. With two, the servo slewed at 0.4 V/us after power-up and the start-up at
* ss_hot, 12 mA took 4.8 us.
xcso SERVO_OUT VSS cap_cmim w=57.7u l=57.7u
xcbc VTC VSS cap_cmim w=25.8u l=25.8u

.ends almond_output_stage
