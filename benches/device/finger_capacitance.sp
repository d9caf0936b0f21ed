* Source capacitance of one dummy side as one 11-finger instance and as 11 single-finger instances
* The junction areas and perimeters are the extracted dummy side's, the same in total for both. The devices
* are off (gate at 0 V, drain at 1.5 V) with the source at 0.5 V, about TAIL's level.

vg g 0 0
vd d 0 1.5
vs_one s_one 0 dc 0.5 ac 1
xone d g s_one 0 sg13_hv_nmos w=115.5u l=0.45u ng=11 as=23.52p ad=23.52p ps=130.48u pd=130.48u

vs_split s_split 0 dc 0.5 ac 1
xs1 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=3.57p ad=1.995p ps=21.68u pd=10.88u
xs2 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u
xs3 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u
xs4 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u
xs5 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u
xs6 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u
xs7 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=3.57p ps=10.88u pd=21.68u
xs8 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u
xs9 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u
xs10 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u
xs11 d g s_split 0 sg13_hv_nmos w=10.5u l=0.45u ng=1 as=1.995p ad=1.995p ps=10.88u pd=10.88u

.control
set num_threads=1
ac lin 1 1g 1g
let c_one_ff = -1e15 * imag(i(vs_one)) / (2 * pi * 1e9)
let c_split_ff = -1e15 * imag(i(vs_split)) / (2 * pi * 1e9)
echo "c_one_instance_ff = $&c_one_ff"
echo "c_single_fingers_ff = $&c_split_ff"
.endc
.end
