* Almond output pair over its cascoded tail
.subckt almond_output_stage OUT_P OUT_N G_P G_N IMSET VCASN VTG VSS

* switching pair
* 220u: V_OV near 0.24 V at I_M/2 = 2 mA, ss -40 C, for the off-side budget
xmp OUT_P G_P TAIL VSS sg13_hv_nmos w=220u l=0.45u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u
xmn DUM G_N TAIL VSS sg13_hv_nmos w=220u l=0.45u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u

* dummy-side cascode
* Same density as the pair, so DUM follows OUT_P's balanced level as I_M moves.
xmcas OUT_N VCASN DUM VSS sg13_hv_nmos w=220u l=0.45u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u

* tail, 100 x the IMSET branch
* 1600u keeps each device's vdss near 0.2 V at 12 mA
xmtc TAIL IMSET TB VSS sg13_hv_nmos w=1600u l=0.45u ng=80 as=310p ad=304p ps=1671u pd=1630u
xmt TB VTG VSS VSS sg13_hv_nmos w=1600u l=0.5u ng=80 as=310p ad=304p ps=1671u pd=1630u

* self-biased cascode reference
* R_B lifts the cascode gate by IMSET x 2.5k, 0.3 V at 12 mA
xrb IMSET VTG VSS rppd w=1u l=9.4u
xmcr VTG IMSET TR VSS sg13_hv_nmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmtr TR VTG VSS VSS sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* wire loads
xcw1 TAIL VSS cparasitic c=60f
xcw2 OUT_P VSS cparasitic c=40f
xcw3 OUT_N VSS cparasitic c=40f
xcw4 G_P VSS cparasitic c=30f
xcw5 G_N VSS cparasitic c=30f
.ends almond_output_stage
