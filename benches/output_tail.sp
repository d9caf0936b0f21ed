* almond_output_stage tail current against 100 IMSET
.param vdd=3.3 imset=120u range=0 gate=1.87 ibias=50u
.param bit0 = {(range == 1 || range == 3) ? 1 : 0}
.param bit1 = {range >= 2 ? 1 : 0}

* supplies
vvdd vdd 0 {vdd}

* balanced gates, at the level that puts TAIL where the whole driver has it at tt, 4 mA (0.79 V)
vgp g_p 0 {gate}
vgn g_n 0 {gate}

* outputs from VDD through sense sources
vsense_p vdd out_p 0
vsense_n vdd out_n 0
vcasn vcasn 0 {vdd - 0.3}

* range bits at VDD level, high and low lines as the level shifters give them
vr0h range0_h 0 {vdd * bit0}
vr0l range0_l 0 {vdd * (1 - bit0)}
vr1h range1_h 0 {vdd * bit1}
vr1l range1_l 0 {vdd * (1 - bit1)}

* IMSET and the bias lines
vsense_set vdd set_top 0
iset set_top imset {imset}
ibn vdd vbn {ibias}
xmbn vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibp vbp 0 {ibias}
xmbp vbp vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* A start near the balance point; from zero the cold corners took 3 minutes of gmin stepping.
.nodeset v(imset)=0.85 v(vtc)=1.1 v(xdut.vtb)=1.2 v(xdut.tb)=0.25 v(xdut.tr)=0.25 v(xdut.servo_out)=2.2
.nodeset v(xdut.pb)=1.9 v(xdut.mirs)=1.8 v(xdut.lift_b)=1.7 v(xdut.lift_r)=1.7 v(xdut.servo_t)=0.7 v(xdut.tail)=0.7

xdut out_p out_n g_p g_n imset vtc vtc vcasn range0_h range0_l range1_h range1_l vbn vbp vdd 0 almond_output_stage

.control
set num_threads=1
save vsense_p#branch vsense_n#branch vsense_set#branch xdut.tail xdut.tail1 vtc imset
op
let output = i(vsense_p) + i(vsense_n)
let reference = 100 * i(vsense_set)
let tail_error_pct = 100 * (output - reference) / reference
let output_ma = 1000 * output
let tail_v = v(xdut.tail)
echo "output_ma = $&output_ma"
echo "tail_v = $&tail_v"
echo "tail_error_pct = $&tail_error_pct"
rusage time
.endc

.end
