* Almond output device figures: sg13_hv_nmos at the candidate output lengths
.include header.spice
.param wunit=100u lout=0.45u vdrain=1.0 vsb=0.5

vd d 0 {vdrain}
vg g 0 1.2
vb b 0 {-vsb}
xm d g 0 b sg13_hv_nmos w={wunit} l={lout} ng=10

.control
set num_threads=1
foreach l 0.45u 0.6u 0.7u
  alterparam lout=$l

  * threshold at V_SB 0.5 V and the two drain levels
  foreach vdv 1.0 2.7
    alterparam vdrain=$vdv
    reset
    op
    echo "vth l=$l vds=$vdv = $&@n.xm.nsg13_hv_nmos[vth]"
  end

  * threshold with the source at the replica's level
  alterparam vsb=1.0
  alterparam vdrain=1.0
  reset
  op
  echo "vth l=$l vsb=1.0 = $&@n.xm.nsg13_hv_nmos[vth]"

  * overdrive at I_M/2 for 4 and 12 mA, per 100 um of width
  alterparam vsb=0.5
  reset
  dc vg 0.3 2.6 0.001
  meas dc vg2 find v(g) when i(vd)=-2m
  meas dc vg6 find v(g) when i(vd)=-6m
  echo "vgs2 l=$l = $&vg2"
  echo "vgs6 l=$l = $&vg6"
end
.endc
.end
