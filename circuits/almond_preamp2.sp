* Almond second pre-amplifier and its swing replica
.subckt almond_preamp2 IN_P IN_N G_P G_N SWREP RAIL VG_D VSS

* driver pair, 41 units
* 205u switches fully on PRE1's 0.6 V swing
xm1 G_N IN_P TAIL VSS sg13_hv_nmos w=205u l=0.45u ng=41 as=39.7p ad=39.7p ps=225.9u pd=225.9u
xm2 G_P IN_N TAIL VSS sg13_hv_nmos w=205u l=0.45u ng=41 as=39.7p ad=39.7p ps=225.9u pd=225.9u

* loads R_L, 5 rsil units of 28.8 ohm to RAIL
xrp1 RAIL RP1 VSS rsil w=4u l=15.22u
xrp2 RP1 RP2 VSS rsil w=4u l=15.22u
xrp3 RP2 RP3 VSS rsil w=4u l=15.22u
xrp4 RP3 RP4 VSS rsil w=4u l=15.22u
xrp5 RP4 G_P VSS rsil w=4u l=15.22u
xrn1 RAIL RN1 VSS rsil w=4u l=15.22u
xrn2 RN1 RN2 VSS rsil w=4u l=15.22u
xrn3 RN2 RN3 VSS rsil w=4u l=15.22u
xrn4 RN3 RN4 VSS rsil w=4u l=15.22u
xrn5 RN4 G_N VSS rsil w=4u l=15.22u

* tail slave, 41 units of VG_D's diode
* L = 3u, because at 1u the swing replica's tail against this one alone was 0.6% sigma of the swing.
* The 41 units are drawn as 40 fingers of 10.25u, so that the slave splits into eight equal instances.
xmt_a TAIL VG_D VSS VSS sg13_hv_nmos w=51.25u l=3u ng=5 as=11.28p ad=11.28p ps=63.7u pd=63.7u
xmt_b TAIL VG_D VSS VSS sg13_hv_nmos w=51.25u l=3u ng=5 as=11.28p ad=11.28p ps=63.7u pd=63.7u
xmt_c TAIL VG_D VSS VSS sg13_hv_nmos w=51.25u l=3u ng=5 as=11.28p ad=11.28p ps=63.7u pd=63.7u
xmt_d TAIL VG_D VSS VSS sg13_hv_nmos w=51.25u l=3u ng=5 as=11.28p ad=11.28p ps=63.7u pd=63.7u
xmt_e TAIL VG_D VSS VSS sg13_hv_nmos w=51.25u l=3u ng=5 as=11.28p ad=11.28p ps=63.7u pd=63.7u
xmt_f TAIL VG_D VSS VSS sg13_hv_nmos w=51.25u l=3u ng=5 as=11.28p ad=11.28p ps=63.7u pd=63.7u
xmt_g TAIL VG_D VSS VSS sg13_hv_nmos w=51.25u l=3u ng=5 as=11.28p ad=11.28p ps=63.7u pd=63.7u
xmt_h TAIL VG_D VSS VSS sg13_hv_nmos w=51.25u l=3u ng=5 as=11.28p ad=11.28p ps=63.7u pd=63.7u

* swing replica, 5 of the 41 units of one half, fully on
* Its load is 41 units, so it drops the full swing, and SWREP is tapped 29 units down.
xmr DREP RAIL TREP2 VSS sg13_hv_nmos w=25u l=0.45u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
xmrt_a TREP2 VG_D VSS VSS sg13_hv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrt_b TREP2 VG_D VSS VSS sg13_hv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrt_c TREP2 VG_D VSS VSS sg13_hv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrt_d TREP2 VG_D VSS VSS sg13_hv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrt_e TREP2 VG_D VSS VSS sg13_hv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrr1 RAIL RR1 VSS rsil w=4u l=15.22u
xrr2 RR1 RR2 VSS rsil w=4u l=15.22u
xrr3 RR2 RR3 VSS rsil w=4u l=15.22u
xrr4 RR3 RR4 VSS rsil w=4u l=15.22u
xrr5 RR4 RR5 VSS rsil w=4u l=15.22u
xrr6 RR5 RR6 VSS rsil w=4u l=15.22u
xrr7 RR6 RR7 VSS rsil w=4u l=15.22u
xrr8 RR7 RR8 VSS rsil w=4u l=15.22u
xrr9 RR8 RR9 VSS rsil w=4u l=15.22u
xrr10 RR9 RR10 VSS rsil w=4u l=15.22u
xrr11 RR10 RR11 VSS rsil w=4u l=15.22u
xrr12 RR11 RR12 VSS rsil w=4u l=15.22u
xrr13 RR12 RR13 VSS rsil w=4u l=15.22u
xrr14 RR13 RR14 VSS rsil w=4u l=15.22u
xrr15 RR14 RR15 VSS rsil w=4u l=15.22u
xrr16 RR15 RR16 VSS rsil w=4u l=15.22u
xrr17 RR16 RR17 VSS rsil w=4u l=15.22u
xrr18 RR17 RR18 VSS rsil w=4u l=15.22u
xrr19 RR18 RR19 VSS rsil w=4u l=15.22u
xrr20 RR19 RR20 VSS rsil w=4u l=15.22u
xrr21 RR20 RR21 VSS rsil w=4u l=15.22u
xrr22 RR21 RR22 VSS rsil w=4u l=15.22u
xrr23 RR22 RR23 VSS rsil w=4u l=15.22u
xrr24 RR23 RR24 VSS rsil w=4u l=15.22u
xrr25 RR24 RR25 VSS rsil w=4u l=15.22u
xrr26 RR25 RR26 VSS rsil w=4u l=15.22u
xrr27 RR26 RR27 VSS rsil w=4u l=15.22u
xrr28 RR27 RR28 VSS rsil w=4u l=15.22u
xrr29 RR28 SWREP VSS rsil w=4u l=15.22u
xrr30 SWREP RR30 VSS rsil w=4u l=15.22u
xrr31 RR30 RR31 VSS rsil w=4u l=15.22u
xrr32 RR31 RR32 VSS rsil w=4u l=15.22u
xrr33 RR32 RR33 VSS rsil w=4u l=15.22u
xrr34 RR33 RR34 VSS rsil w=4u l=15.22u
xrr35 RR34 RR35 VSS rsil w=4u l=15.22u
xrr36 RR35 RR36 VSS rsil w=4u l=15.22u
xrr37 RR36 RR37 VSS rsil w=4u l=15.22u
xrr38 RR37 RR38 VSS rsil w=4u l=15.22u
xrr39 RR38 RR39 VSS rsil w=4u l=15.22u
xrr40 RR39 RR40 VSS rsil w=4u l=15.22u
xrr41 RR40 DREP VSS rsil w=4u l=15.22u
.ends almond_preamp2
