* Two equal fingers on a uniform ladder, the fingers facing each other
* Gate: label, 6 ohm, finger 0, 6 ohm, finger 1. With 0.5 A at each finger
* node the first section carries 1 A and the second 0.5 A, so the fingers
* sit at 6 and 9 V.
* expect gate 7.5 ohm, least 6, most 9
* Drain: each finger node through its own 4 ohm, 0.5 A each.
* expect drain 2 ohm
* Source: one shared node through 3 ohm, carrying both shares.
* expect source 3 ohm
.subckt core d g s vss
X0 d__label0xt0 g__label1xt0 s__label2xt0 vss__label3xt0 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X1 s__label2xt0 g__label1xt1 d__label0xt1 vss__label3xt1 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
Rw0 d d__label0xt0 4
Rw1 d d__label0xt1 4
Rw2 g g__label1xt0 6
Rw3 g__label1xt0 g__label1xt1 6
Rw4 s s__label2xt0 3
.ends core
