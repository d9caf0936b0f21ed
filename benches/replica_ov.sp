* almond_replica overdrive against a reference device at M_REP's node voltages
.param vdd=3.3 rail=1.8 vtc=1.5 imset=40u vds=0.8

* supplies, RAIL and the tail copy's cascode gate
vvdd vdd 0 {vdd}
vrail rail 0 {rail}
vvtc vtc 0 {vtc}

* IMSET from a reference unit of the output stage, 200/3 of it in the tail copy
iimset vdd imset {imset}
xrefc imset vtc tr 0 sg13_hv_nmos w=12u l=0.45u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xreft tr imset 0 0 sg13_hv_nmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u

* M_TH's bias at its threshold point, 0.1 uA/K x (T - 45 K) for 88 um, into diodes of the bias block's sizes
bpth vpth 0 i = 0.1u * (temper + 273.15 - 45)
xpth vpth vpth vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
bnth vdd vnth i = 0.1u * (temper + 273.15 - 45)
xnth vnth vnth 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Two high-gain loops hold DREP and DTH at vds above TREP, one on the cascode's gate, one on M_TH's gate.
* Their outputs swing smoothly between the supplies. Unbounded, the loops let the operating point settle at
* -40 C with M_REP off and VOVN at -2e7 V, and a hard clamp left the schematic without an operating point there.
bvcg vcg 0 v = {vdd} / 2 * (1 + tanh(1e3 * (v(trep) + {vds} - v(drep))))
bvovn vovn 0 v = {vdd} / 2 * (1 + tanh(1e3 * (v(dth) - v(trep) - {vds})))

xdut rail trep vovn drep dth vcg imset vtc vpth vnth vdd 0 almond_replica

* reference of M_REP at its node voltages, without mismatch
erefd refd 0 drep 0 1
erefg refg 0 rail 0 1
erefs refs 0 trep 0 1
xref refd refg refs 0 sg13_hv_nmos w=21u l=0.45u ng=2 mm_ok=0 as=7.14p ad=3.99p ps=43.36u pd=21.76u

.control
set num_threads=1
op
let overdrive = v(rail) - v(trep) - @n.xref.nsg13_hv_nmos[vth]
let replica = v(rail) - v(vovn)
let overdrive_mv = 1000 * overdrive
let replica_mv = 1000 * replica
let replica_error_pct = 100 * (replica / overdrive - 1)
let rep_current_ua = 1e6 * @n.xref.nsg13_hv_nmos[ids]
let vds_rep_v = v(drep) - v(trep)
let vds_th_v = v(dth) - v(trep)
let trep_v = v(trep)
echo "overdrive_mv = $&overdrive_mv"
echo "replica_mv = $&replica_mv"
echo "replica_error_pct = $&replica_error_pct"
echo "rep_current_ua = $&rep_current_ua"
echo "vds_rep_v = $&vds_rep_v"
echo "vds_th_v = $&vds_th_v"
echo "trep_v = $&trep_v"
rusage time
.endc

.end
