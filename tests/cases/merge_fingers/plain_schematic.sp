* Two-device test follower
.subckt follow in out vdd vss
XMf vdd in out vss sg13_lv_nmos w=10u l=0.13u ng=2 $ two fingers
XMs out in vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 $ three fingers
XMd vss in vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ dummy, left alone
.ends follow
