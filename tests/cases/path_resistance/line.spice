* Four fingers on a line of 1 ohm sections
* Gate fed from one end: the sections carry 1, 0.75, 0.5 and 0.25 A, so the
* fingers sit at 1, 1.75, 2.25 and 2.5 V.
* expect gate 1.875 ohm, least 1, most 2.5
* Source fed from both ends through five sections: by symmetry 0.5 A leaves
* at each end, the fingers sit at 0.5, 0.75, 0.75 and 0.5 V.
* expect source 0.625 ohm, least 0.5, most 0.75, a third of the gate
* Drain: each finger node through its own 8 ohm, 0.25 A each.
* expect drain 2 ohm
.subckt core d g s vss
X0 d__label0xt0 g__label1xt0 s__label2xt0 vss__label3xt0 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X1 d__label0xt1 g__label1xt1 s__label2xt1 vss__label3xt0 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X2 d__label0xt2 g__label1xt2 s__label2xt2 vss__label3xt0 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X3 d__label0xt3 g__label1xt3 s__label2xt3 vss__label3xt0 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
Rw0 d d__label0xt0 8
Rw1 d d__label0xt1 8
Rw2 d d__label0xt2 8
Rw3 d d__label0xt3 8
Rw4 g g__label1xt0 1
Rw5 g__label1xt0 g__label1xt1 1
Rw6 g__label1xt1 g__label1xt2 1
Rw7 g__label1xt2 g__label1xt3 1
Rw8 s s__label2xt0 1
Rw9 s__label2xt0 s__label2xt1 1
Rw10 s__label2xt1 s__label2xt2 1
Rw11 s__label2xt2 s__label2xt3 1
Rw12 s__label2xt3 s 1
.ends core
