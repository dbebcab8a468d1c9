* pair, extracted by Magic
.subckt pair in x0 s0 vss
X0 x0 in s0 vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=0.13u pre_layout=0 rfmode=1
X1 s0 in x0 vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=6u l=0.13u pre_layout=0 rfmode=1
X2 x0 vss in vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X3 s0 in x0 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u pre_layout=0 rfmode=1
X4 x0 in s0 vss
+ sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u pre_layout=0 rfmode=1
X5 in vss cap_cmim l=5u w=5u
Cw0 x0 vss 1.5e-15
.ends pair
