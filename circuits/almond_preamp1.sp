* Almond input pre-amplifier
.subckt almond_preamp1 DIN_P DIN_N Q_P Q_N RAIL VBN VSS

* input terminations to RAIL
* RAIL sets the input common mode, since the inputs are AC-coupled
xrtp DIN_P RAIL VSS rppd w=10u l=1.65u
xrtn DIN_N RAIL VSS rppd w=10u l=1.65u

* input pair
* 640u nearly switches on the bench's 0.2 V differential at the pins. At 320u the pair stayed
* linear, PRE2 fell short of RAIL at ss_hot and the dummy's share at 12 mA rose by 0.4 points.
* Each side is 16 instances, because the kit draws one length for each instance and the pair's offset
* sets the crossing: 10 mV at the pins moved it by about 2 points.
xm1_1 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_2 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_3 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_4 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_5 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_6 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_7 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_8 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_9 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_10 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_11 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_12 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_13 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_14 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_15 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm1_16 Q_N DIN_P TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_1 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_2 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_3 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_4 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_5 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_6 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_7 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_8 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_9 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_10 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_11 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_12 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_13 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_14 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_15 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u
xm2_16 Q_P DIN_N TAIL VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=7.787p ad=7.6p ps=42.81u pd=41.52u

* loads, 150 ohm to RAIL
* Two in series, twice in parallel, since rppd's sheet varies 1.5% from one instance to the next.
xrlp1 Q_P LP1 VSS rppd w=2u l=0.9u
xrlp2 LP1 RAIL VSS rppd w=2u l=0.9u
xrlp3 Q_P LP3 VSS rppd w=2u l=0.9u
xrlp4 LP3 RAIL VSS rppd w=2u l=0.9u
xrln1 Q_N LN1 VSS rppd w=2u l=0.9u
xrln2 LN1 RAIL VSS rppd w=2u l=0.9u
xrln3 Q_N LN3 VSS rppd w=2u l=0.9u
xrln4 LN3 RAIL VSS rppd w=2u l=0.9u

* tail, 4 mA
xmt TAIL VBN VSS VSS sg13_hv_nmos w=800u l=1u ng=40 as=158p ad=152p ps=855.8u pd=815.2u

* wire loads
xcw1 Q_P VSS cparasitic c=25f
xcw2 Q_N VSS cparasitic c=25f
xcw3 TAIL VSS cparasitic c=20f
.ends almond_preamp1
