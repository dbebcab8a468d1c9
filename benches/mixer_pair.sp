* Passive mixer switch pair
* The gate at lohi stands for the LO phase that is high, the one at lolo for
* the phase that is low. A 50% LO holds one of each at any instant.
.subckt mixer_pair in lohi lolo vss
XMon if_on lohi in vss sg13_lv_nmos w=20u l=0.13u ng=8
XMoff if_off lolo in vss sg13_lv_nmos w=20u l=0.13u ng=8

* baseband stand-in
XCon if_on vss cap_cmim w=5.77u l=5.77u
XCoff if_off vss cap_cmim w=5.77u l=5.77u
Ron if_on vss 1meg noisy=0
Roff if_off vss 1meg noisy=0
.ends mixer_pair
