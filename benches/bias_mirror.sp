Velqa bias current in a copy of the core mirror
.include ../cells/lna_bias.sp

* supply and reference
Vsup vdd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg

* power-up
Vpd pd 0 0

* device under test
Xbias iref pd nbias vcas fc vfg vbf vdd 0 lna_bias

* core mirror diode with its dummy fingers, as drawn in the core
XMB nbias nbias 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMBD0 0 nbias 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMBD1 nbias nbias nbias 0 sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1

* one finger of M0 under one finger of M2
* The cascode finger on vcas sets x0 as in the core, and the drain resistor
* is 32 times RD0 with the loss of Ld0, so the finger sees the branch's drops.
XM0 x0 nbias 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XM2 d0 vcas x0 0 sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
Vsense dtop d0 0
Rd vdd dtop 7.52k

.control
set num_threads=1
op
let finger_ua = i(vsense)*1e6
let branch_ma = finger_ua*32e-3
let x0_v = v(x0)
let nbias_v = v(nbias)
let vcas_v = v(vcas)
print finger_ua branch_ma x0_v nbias_v vcas_v
.endc
.end
