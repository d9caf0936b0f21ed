* Almond input pre-amplifier
.subckt almond_preamp1 DIN_P DIN_N Q_P Q_N RAIL VBN VSS

* input terminations to RAIL
* RAIL sets the input common mode, since the inputs are AC-coupled
xrtp DIN_P RAIL VSS rppd w=10u l=1.65u
xrtn DIN_N RAIL VSS rppd w=10u l=1.65u

* input pair
* Wide for a gain near 3 from the 0.4 V differential input at 2 mA a side
xm1 Q_N DIN_P TAIL VSS sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
xm2 Q_P DIN_N TAIL VSS sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* loads, 150 ohm to RAIL
xrlp Q_P RAIL VSS rppd w=2u l=0.9u
xrln Q_N RAIL VSS rppd w=2u l=0.9u

* tail, 4 mA
xmt TAIL VBN VSS VSS sg13_hv_nmos w=800u l=1u ng=40 as=158p ad=152p ps=855.8u pd=815.2u

* wire loads
xcw1 Q_P VSS cparasitic c=25f
xcw2 Q_N VSS cparasitic c=25f
xcw3 TAIL VSS cparasitic c=20f
.ends almond_preamp1
