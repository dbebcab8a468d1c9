* Merged core with one RF device of four fingers
.subckt core d g s vss
XM0 d g s vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=2.28p pd=13.52u ps=13.52u rfmode=1
Cw0 g vss 1e-15
.ends core
