* One finger behind four parallel via cuts of 9 ohm and a 0.5 ohm strap
* expect gate 2.75 ohm (9/4 + 0.5)
* Drain and source: two parallel 2 ohm cuts each.
* expect drain 1 ohm, source 1 ohm
.subckt core d g s vss
X0 d__label0xt0 g__label1xt0 s__label2xt0 vss__label3xt0 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
Rw0 d d__label0xt0 2
Rw1 d d__label0xt0 2
Rw2 g g__label1xn0 9
Rw3 g g__label1xn0 9
Rw4 g g__label1xn0 9
Rw5 g g__label1xn0 9
Rw6 g__label1xn0 g__label1xt0 0.5
Rw7 s s__label2xt0 2
Rw8 s__label2xt0 s 2
.ends core
