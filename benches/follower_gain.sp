Velqa follower gain into one mixer switch pair
.include ../cells/lna_follower.sp
.include mixer_pair.sp

* supply
Vsup vdd 0 {vdd}

* core drain node at its DC level, with the test signal
* The drain sits one RD drop below the supply, 212 ohm at 2.6 mA.
Vin in 0 dc {vdd - 0.55} ac 1

* follower gate bias, as the bias block makes it
* Each is a copy of the bias block's replica fed by an ideal 20 uA.
Ifg vdd vfg 20u
XMfg_d vfg vfg fg1 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMfg_r fg1 vfg 0 0 sg13_lv_nmos w=0.5u l=1.4u ng=1

* follower sink bias
Ibf vdd vbf 20u
XMbf_d vbf vbf 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* device under test into one switch pair with the LO high
Xdut in out vfg vbf vdd 0 lna_follower
Rmix out mix 1m
Xmix mix lohi 0 0 mixer_pair
Vlohi lohi 0 {vdd}

* output impedance probe, off for the gain run
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1

* output level and follower current, less the two bias copies
op
let out_v = v(out)
let follower_ma = -i(vsup)*1e3 - 0.04
print out_v follower_ma

* gain at the band centre
ac lin 1 2.44e9 2.44e9
let gain = abs(v(out)/v(in))
let gain_db = db(v(out)/v(in))
print gain gain_db

* output impedance of the follower alone, with the input held
* The mixer pair is lifted off through Rmix, which keeps its DC path.
alter rmix = 1e12
alter vin ac = 0
alter iprobe ac = 1
ac lin 1 2.44e9 2.44e9
let zout_re_ohm = real(v(out))
let zout_im_ohm = imag(v(out))
print zout_re_ohm zout_im_ohm
.endc
.end
