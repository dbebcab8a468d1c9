Velqa operating point of the core devices
.include harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* antenna source
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50

* power-up
Vpd pdd 0 0

.control
set num_threads=1

* bias of the input device and the cascodes
* The extracted core keeps the schematic's names for M0 to M3, so they can be
* probed. In the high-gain mode M2 and M2s together are the cascode.
op
let id_m0_ma = @n.xdut.xcore.xm0.nsg13_lv_nmos[ids]*1e3
let id_m1_ma = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]*1e3
let gm_id_m0 = @n.xdut.xcore.xm0.nsg13_lv_nmos[gm]/@n.xdut.xcore.xm0.nsg13_lv_nmos[ids]
let gm2 = @n.xdut.xcore.xm2.nsg13_lv_nmos[gm] + @n.xdut.xcore.xm2s.nsg13_lv_nmos[gm]
let gm2_over_gm1 = gm2/@n.xdut.xcore.xm1.nsg13_lv_nmos[gm]
let vds_m0 = v(xdut.xcore.x0) - v(xdut.s0)
let vdsat_m0 = @n.xdut.xcore.xm0.nsg13_lv_nmos[vdss]
let vcas_v = v(xdut.vcas)
let nbias_v = v(xdut.nbias)
let hold_v = v(xdut.xstep.hold)
let x0_v = v(xdut.xcore.x0)
print id_m0_ma id_m1_ma gm_id_m0 gm2_over_gm1 vds_m0 vdsat_m0 vcas_v nbias_v x0_v hold_v

* follower gain into the mixer pair at the band centre
ac lin 1 2.44e9 2.44e9
let follower_gain = abs(v(outn)/v(xdut.d0))
print follower_gain
.endc
.end
