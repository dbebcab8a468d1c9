* lna_core, renumbered as an extraction writes it
.subckt lna_core in g1 vb1 s0 s1 d0 d1 nbias vcas fc vdd vss
X0 d0 vcas x0 vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X1 x1 g1 s1 vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X2 x0 g0 s0 vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X3 s0 g0 x0 vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X4 x1 vcas d1 vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 rfmode=1
X5 vdd net_5_1 vss rsil l=22.5u w=2u
X6 net_5_1 d0 vss rsil l=22.5u w=2u
X7 d1 vdd vss rsil l=45u w=2u
X8 g0 nbias vss rsil l=72u w=0.5u
X9 nbias net_9_1 vss rsil l=28u w=0.5u
X10 net_9_1 vb1 vss rsil l=28u w=0.5u
X11 g0 in cap_cmim l=52u w=52u
X12 vss nbias nbias vss sg13_lv_nmos w=3u l=0.13u pre_layout=0 rfmode=1
X13 x0 g0 d0 vss sg13_lv_nmos w=3u l=0.13u pre_layout=0
X14 g0 net_14_1 vss rsil l=10u w=0.5u
Cw0 d0 x0 1.77e-14
Cw1 net_5_1 vss 1.2e-15
Rfloat1 net_14_1 0 1e15
.ends lna_core
