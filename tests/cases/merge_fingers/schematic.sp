* Two-device test core
.subckt pair in x0 s0 vss
XM0 x0 in s0 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1 $ four fingers
XMS x0 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ plain device, left alone
XC in vss cap_cmim w=5u l=5u
.ends pair
