* Almond current-setting loop with its trim DAC
.subckt almond_vtoi RAIL VOVN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE VG_D OPOUT GSET VBN VDD DVDD VSS

* R_SET, rsil like R_L so their temperature coefficients cancel
* 2.24k puts the sweep's best code near mid-scale with PRE2's tail at 20.5 times VG_D's diode
xrset RAIL SET VSS rsil w=0.5u l=164.4u

* op-amp first stage
* SET on the output side, so OPOUT rises when SET rises above VOVN
xm1 MIR VOVN OA_T VSS sg13_hv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xm2 O1 SET OA_T VSS sg13_hv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xm3 MIR MIR VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm4 O1 MIR VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm5 OA_T VBN VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* op-amp second stage, 100 uA
* M6 is 4 x M4 for zero systematic offset at twice the tail current
xm6 OPOUT O1 VDD VDD sg13_hv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xm7 OPOUT VBN VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcc O1 CZ cap_cmim w=51.6u l=51.6u
xrz CZ OPOUT VSS rppd w=1u l=3.5u

* set device over the DAC's reference diode
xmset SET GSET SREF VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmd SREF SREF VSS VSS sg13_hv_nmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* trim DAC, units of 2u/2u, 100 in the diode
* 85 fixed units plus the code gives (0.85 + code/100) of the R_SET current
xmfix SUM SREF VSS VSS sg13_hv_nmos w=170u l=2u ng=10 as=37.4p ad=32.3p ps=208.4u pd=173.8u
xmb0 DB0 SREF VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb0 SUM T0H DB0 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb0 VDD T0L DB0 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb1 DB1 SREF VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsb1 SUM T1H DB1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb1 VDD T1L DB1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 DB2 SREF VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsb2 SUM T2H DB2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb2 VDD T2L DB2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb3 DB3 SREF VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xsb3 SUM T3H DB3 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb3 VDD T3L DB3 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb4 DB4 SREF VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xsb4 SUM T4H DB4 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb4 VDD T4L DB4 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh DH SREF VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half unit, once DONE is high
* A trial at code c then tests the swing of c - 1/2 against the final one, so the search ends on the
* nearest code and not one below it.
xsh SUM DNH DH VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdh VDD DNL DH VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sum mirror into VG_D's diode
* The diode is 2 units of PRE2's tail, so PRE2 runs at 20.5 times this current.
xmps SUM SUM VDD VDD sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpo VG_D SUM VDD VDD sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmdg VG_D VG_D VSS VSS sg13_hv_nmos w=20u l=3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* level shifters from DVDD
xls0 TRIM0 T0H T0L VDD DVDD VSS almond_vtoi_shift
xls1 TRIM1 T1H T1L VDD DVDD VSS almond_vtoi_shift
xls2 TRIM2 T2H T2L VDD DVDD VSS almond_vtoi_shift
xls3 TRIM3 T3H T3L VDD DVDD VSS almond_vtoi_shift
xls4 TRIM4 T4H T4L VDD DVDD VSS almond_vtoi_shift
xlsd DONE DNH DNL VDD DVDD VSS almond_vtoi_shift

* wire loads
xcw1 VG_D VSS cparasitic c=40f
xcw2 SET VSS cparasitic c=20f
.ends almond_vtoi

* DVDD to VDD level shifter with both outputs
.subckt almond_vtoi_shift IN H L VDD DVDD VSS
xmip INB IN DVDD DVDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmin INB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long, weak latch PMOS so the DVDD-level pull-downs win at 1.08 V
xmn1 L IN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn2 H INB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp1 L H VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 H L VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends almond_vtoi_shift
