* Known-answer extracted netlist for tests/test_paths.py (hand-made, in Magic's form): two M1
* fingers (one with drain and source the other way round), two M2 fingers, a dummy, a cascode on
* sp, a gate clamp on g1, a capacitor; then another cell that uses the same net names.
.subckt core inp inn vgt vbn vbc vdd vss
X1 inp g1 sp vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0 rfmode=1
X2 sp g1 inp vss sg13_lv_nmos ad=1.52p pd=8.38u
+ as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0 rfmode=1
X3 inn g2 sn vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0 rfmode=1
X4 sn g2 inn vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0 rfmode=1
X5 vss vss vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=0.13u pre_layout=0
X6 sp vbc trp vss sg13_lv_nmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.13u pre_layout=0
X7 g1 vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
C0 g1 inn 3.5p
C1 inp vss 12.3f
.ends
.subckt other g1 sp inp
X1 inp g1 sp vss sg13_lv_nmos w=8u l=0.13u
.ends
