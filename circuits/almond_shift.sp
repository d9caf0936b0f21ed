* Almond DVDD to VDD level shifter with both outputs
.subckt almond_shift IN H L VDD DVDD VSS
xmip INB IN DVDD DVDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmin INB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* long, weak latch PMOS so the DVDD-level pull-downs win at 1.08 V
xmn1 L IN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn2 H INB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp1 L H VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 H L VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcw1 H VSS cparasitic c=10f
xcw2 L VSS cparasitic c=10f
.ends almond_shift
