* Almond rail regulator
.subckt almond_rail FB VTREF RAIL VBN VBP VDD VSS

* input followers
* Lift FB and V_TREF by about 1 V, into the range of an NMOS pair.
xmf1 VSS FB LIFT_FB VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmf2 VSS VTREF LIFT_REF VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfs1 LIFT_FB VBP VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfs2 LIFT_REF VBP VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* five-transistor OTA
* FB on the mirror's diode side, so PASS_G rises when the replica source is high
xm1 MIR LIFT_FB OTA_T VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2 PASS_G LIFT_REF OTA_T VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm3 MIR MIR VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm4 PASS_G MIR VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmt OTA_T VBN VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pass device
* 480u/0.5u carries 10 mA at V_SD of 0.6 V with V_SG below 1.8 V
xmpass RAIL PASS_G VDD VDD sg13_hv_pmos w=480u l=0.5u ng=24 as=97.2p ad=91.2p ps=529.7u pd=489.1u

* Miller compensation with its zero moved out
xcc PASS_G CZ cap_cmim w=36.5u l=36.5u
xrz CZ RAIL VSS rppd w=1u l=11u

* rail decoupling, 4 x 10 pF
xcr1 RAIL VSS cap_cmim w=81.6u l=81.6u
xcr2 RAIL VSS cap_cmim w=81.6u l=81.6u
xcr3 RAIL VSS cap_cmim w=81.6u l=81.6u
xcr4 RAIL VSS cap_cmim w=81.6u l=81.6u

* wire loads
xcw1 RAIL VSS cparasitic c=150f
xcw2 PASS_G VSS cparasitic c=20f
.ends almond_rail
