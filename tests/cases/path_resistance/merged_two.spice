* Merged core with one RF device of two fingers
.subckt core d g s vss
XM0 d g s vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=0.57p pd=6.76u ps=3.38u rfmode=1
Cw0 g vss 1e-15
.ends core
