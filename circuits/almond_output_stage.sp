* Almond output pair over its cascoded tail
.subckt almond_output_stage OUT_P OUT_N G_P G_N IMSET VTC VCASN VDD VSS

* switching pair
* 2 x 220u gives V_OV near 0.24 V at I_M/2 = 2 mA, ss -40 C, for the off-side budget.
* The VCSEL side is 10% wider than the dummy side. The VCSEL network loads OUT_P more than
* the cascode loads DUM, which took 1 to 1.5 points off the crossing with equal devices.
xmp OUT_P G_P TAIL VSS sg13_hv_nmos w=231u l=0.45u ng=22 as=47.04p ad=43.89p ps=261u pd=239.4u
xmn DUM G_N TAIL VSS sg13_hv_nmos w=209u l=0.45u ng=22 as=42.56p ad=39.71p ps=237u pd=217.4u

* dummy-side cascode
* Same density as the pair, so DUM follows OUT_P's balanced level as I_M moves
xmcas OUT_N VCASN DUM VSS sg13_hv_nmos w=220u l=0.45u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u

* tail, 100 times the IMSET branch
* The cascode's drain is TAIL, and every 0.25 pF there takes about 4 points off the
* crossing at 4 mA, so it is kept narrow and the bottom device takes the width.
* Both devices repeat their reference's finger exactly (8u and 32u). With 20u and 40u fingers
* the narrow-width shift of vth left the tail 1.5 to 3% below 100 IMSET at every corner.
xmtc TAIL VTC TB VSS sg13_hv_nmos w=800u l=0.45u ng=100 as=154.4p ad=152p ps=854.6u pd=838u
xmt TB IMSET VSS VSS sg13_hv_nmos w=3200u l=0.5u ng=100 as=617.6p ad=608p ps=3302.6u pd=3238u

* wide-swing reference
xmcr IMSET VTC TR VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtr TR IMSET VSS VSS sg13_hv_nmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* cascode bias from a copy of IMSET
* MCB at 1/3.6 of MCR's width puts the tail device's V_DS near 0.9 V_OV of the cascode,
* which keeps it saturated from 4 to 12 mA. A resistor in its place gives a drop that grows as I_M and
* leaves the tail device in triode at 4 mA, where the tail current then follows TAIL.
xmtb PB IMSET VSS VSS sg13_hv_nmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmpb PB PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpc VTC PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcb VTC VTC VSS VSS sg13_hv_nmos w=2.2u l=0.45u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u

* tail gate decoupling
* Both gate lines have ns time constants, and TAIL's dip at every edge kicks them through
* the tail devices' Cgd, which made the tail current follow the data pattern.
xcbg IMSET VSS cap_cmim w=81.6u l=81.6u
xcbc VTC VSS cap_cmim w=81.6u l=81.6u

* wire loads
xcw1 TAIL VSS cparasitic c=60f
xcw2 OUT_P VSS cparasitic c=40f
xcw3 OUT_N VSS cparasitic c=40f
xcw4 G_P VSS cparasitic c=30f
xcw5 G_N VSS cparasitic c=30f
.ends almond_output_stage
