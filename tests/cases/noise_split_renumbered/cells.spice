* The cells of bench noise_split
.include "core_extracted.spice"
* lna_bias
.subckt lna_bias iref pd nbias vcas fc vfg vbf vdd vss
XMref iref iref vss vss sg13_lv_nmos w=5u l=1u ng=5
.ends lna_bias
* lna_follower
.subckt lna_follower in out vfg vbf vdd vss
XCc gf in cap_cmim w=30u l=30u
XMf vdd gf out vss sg13_lv_nmos w=60u l=0.13u ng=12
XMs out vbf vss vss sg13_lv_nmos w=60u l=0.5u ng=60
.ends lna_follower
