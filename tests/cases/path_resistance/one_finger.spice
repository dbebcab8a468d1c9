* One finger at the end of one resistor on each terminal
* expect drain 2, gate 10, source 3 ohm, each the resistor itself
.subckt core d g s vss
X0 d__label0xt0 g__label1xt0 s__label2xt0 vss__label3xt0 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
Rw0 d d__label0xt0 2
Rw1 g g__label1xt0 10
Rw2 s s__label2xt0 3
Rfloat0 net_1_2 0 1e15
Cw0 g vss 1e-15
.ends core
