* Merged core with one RF device of one finger
.subckt core d g s vss
XM0 d g s vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.57p as=0.57p pd=3.38u ps=3.38u rfmode=1
XR0 d vss vss rsil l=10u w=1u
Cw0 g vss 1e-15
.ends core
