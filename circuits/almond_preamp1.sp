* Almond input pre-amplifier
.subckt almond_preamp1 DIN_P DIN_N Q_P Q_N RAIL VBN VSS

* input terminations to RAIL
* RAIL sets the input common mode, since the inputs are AC-coupled
xrtp DIN_P RAIL VSS rppd w=10u l=1.65u
xrtn DIN_N RAIL VSS rppd w=10u l=1.65u

* input pair
* 640u nearly switches on the bench's 0.2 V differential at the pins. At 320u the pair stayed
* linear, PRE2 fell short of RAIL at ss_hot and the dummy's share at 12 mA rose by 0.4 points.
xm1 Q_N DIN_P TAIL VSS sg13_hv_nmos w=640u l=0.45u ng=64 as=124.6p ad=121.6p ps=684.9u pd=664.3u
xm2 Q_P DIN_N TAIL VSS sg13_hv_nmos w=640u l=0.45u ng=64 as=124.6p ad=121.6p ps=684.9u pd=664.3u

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
