* Almond drain-level sense for the replica and M_TH's regulated diode
.subckt almond_sense OUT_P RAIL DREP DTH VCG VOVN VG_D VBN VBP VDD VSS

* VCSEL-side drain, averaged
* 200k and 0.6 pF leave about 7 mV of ripple after the longest PRBS7 run at 12 mA.
xrs OUT_P SENSE VSS rhigh w=0.5u l=68u
xcs SENSE VSS cap_cmim w=20u l=20u

* level shift of half the swing below DREP
* At balance the output tail sits swing/2 below TREP, so M_REP has the VCSEL-side device's V_DS when DREP is
* half the swing above that device's drain. 5 units of PRE2's tail through 18 of R_L's rsil units give
* 0.44 of the swing, a little under half, because the output devices' lower source raises their tail by about
* 5% of the swing through the body effect.
xmk SHIFT VG_D VSS VSS sg13_hv_nmos w=50u l=3u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xrk1 DREP RK1 VSS rsil w=2u l=7u
xrk2 RK1 RK2 VSS rsil w=2u l=7u
xrk3 RK2 RK3 VSS rsil w=2u l=7u
xrk4 RK3 RK4 VSS rsil w=2u l=7u
xrk5 RK4 RK5 VSS rsil w=2u l=7u
xrk6 RK5 RK6 VSS rsil w=2u l=7u
xrk7 RK6 RK7 VSS rsil w=2u l=7u
xrk8 RK7 RK8 VSS rsil w=2u l=7u
xrk9 RK8 RK9 VSS rsil w=2u l=7u
xrk10 RK9 RK10 VSS rsil w=2u l=7u
xrk11 RK10 RK11 VSS rsil w=2u l=7u
xrk12 RK11 RK12 VSS rsil w=2u l=7u
xrk13 RK12 RK13 VSS rsil w=2u l=7u
xrk14 RK13 RK14 VSS rsil w=2u l=7u
xrk15 RK14 RK15 VSS rsil w=2u l=7u
xrk16 RK15 RK16 VSS rsil w=2u l=7u
xrk17 RK16 RK17 VSS rsil w=2u l=7u
xrk18 RK17 SHIFT VSS rsil w=2u l=7u

* drain amplifier
* PMOS followers lift SENSE and SHIFT by about 1 V into an NMOS pair, whose output can then reach the 2.5 to
* 3.1 V that the replica cascode's gate needs.
xmf1 VSS SENSE LIFT_S VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmf2 VSS SHIFT LIFT_K VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfs1 LIFT_S VBP VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA
xmfs2 LIFT_K VBP VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA
xma1 DRV_X LIFT_S DRV_T VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xma2 VCG LIFT_K DRV_T VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmat DRV_T VBN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 uA
xmpx DRV_X DRV_X VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo VCG DRV_X VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcg VCG VSS cap_cmim w=36.5u l=36.5u

* M_TH's diode amplifier
* A PMOS pair, for DREP from 1.4 V at 3.0 V to 2.1 V at 3.6 V. It moves VOVN until DTH = DREP, which holds
* only when M_TH carries its bias current. The Miller capacitor across M_TH splits the poles of VOVN and DTH,
* both high-impedance nodes.
xmd1 DIO_X DTH DIO_T VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmd2 VOVN DREP DIO_T VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdt DIO_T VBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA
xmnx DIO_X DIO_X VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmno VOVN DIO_X VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcm VOVN DTH cap_cmim w=36.5u l=36.5u

* wire loads
xcw1 SENSE VSS cparasitic c=10f
xcw2 SHIFT VSS cparasitic c=10f
xcw3 VCG VSS cparasitic c=15f
xcw4 VOVN VSS cparasitic c=20f
.ends almond_sense
