* almond_preamp2 swing replica against the swing of G_P
.param vdd=3.3 rail=1.7 input_swing=0.6 idiode=140u state=0

* supplies and RAIL
vvdd vdd 0 {vdd}
vrail rail 0 {rail}

* inputs at PRE1's full swing, IN_P high in state 0 and low in state 1
vin_p in_p 0 {rail - input_swing*state}
vin_n in_n 0 {rail - input_swing*(1 - state)}

* VG_D from a diode of the current loop's size
idiode vdd vg_d {idiode}
xdiode vg_d vg_d 0 0 sg13_hv_nmos w=20u l=3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

xdut in_p in_n g_p g_n swrep rail vg_d 0 almond_preamp2

.control
set num_threads=1
save g_p g_n swrep rail

* G_P high
op
let level = v(g_p)
set g_p_high = "$&level"
let level = v(rail) - v(swrep)
set replica_drop = "$&level"

* G_P low
alterparam state=1
reset
op
let g_p_low = v(g_p)

let swing = $g_p_high - g_p_low
let predicted = sqrt(2) * $replica_drop
let swing_mv = 1000 * swing
let swing_error_pct = 100 * (predicted - swing) / swing
echo "swing_mv = $&swing_mv"
echo "swing_error_pct = $&swing_error_pct"

rusage time
.endc

.end
