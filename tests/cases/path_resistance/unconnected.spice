* Gate finger node on a piece of the net that does not reach the label
* expect failure: is not connected to the label node
.subckt core d g s vss
X0 d__label0xt0 g__label1xt0 s__label2xt0 vss__label3xt0 sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
Rw0 d d__label0xt0 2
Rw1 g g__label1xn1 10
Rw2 g__label1xn0 g__label1xt0 5
Rw3 s s__label2xt0 3
.ends core
