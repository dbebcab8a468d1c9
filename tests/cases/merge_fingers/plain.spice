* follow, extracted by Magic
.subckt follow in out vdd vss
X0 out in vdd vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 vdd in out vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=5u l=0.13u pre_layout=0
X2 out in vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=1u l=0.5u pre_layout=0
X3 vdd in out vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=1u l=0.5u pre_layout=0
X4 out in vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=1u l=0.5u pre_layout=0
X5 vss in vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
Cw0 out vss 2e-15
.ends follow
