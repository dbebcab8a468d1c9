Velqa gain-step switch settling into the segment gates
.include ../cells/lna_step.sp

* supply and power-up
Vsup vdd 0 {vdd}
Vpd pd 0 0

* low_gain from a 500 ohm driver, high from 20 ns to 520 ns
Vlg lgd 0 PWL(0 0 20n 0 20.2n {vdd} 520n {vdd} 520.2n 0)
Rlg lgd low_gain 500

* vcas as the bias block drives it, with the core's Cvcas
* The bias output is about 15 kohm behind 0.97 V, so the segment charge is
* drawn from Cvcas and comes back slowly.
Vcas_dc vcas_ref 0 0.97
Rcas vcas_ref vcas 15k
XCvcas vcas 0 cap_cmim w=45u l=45u

* sense sources for the currents in the block's pins
Vsense_cas vcas vcas_pin 0
Vsense_drain seg_drain_pin seg_drain 0
Vsense_dump seg_dump_pin seg_dump 0

* device under test
Xdut low_gain pd vcas_pin seg_drain_pin seg_dump_pin vdd 0 lna_step

* segment gates of the core, two rows of 26 fingers on each net
* Drain and source sit at their DC levels in the core (d0 and x0), and the
* rows carry the RF model as the core's do.
Vseg_d seg_d 0 1.1
Vseg_s seg_s 0 0.3
XM2s seg_d seg_drain seg_s 0 sg13_lv_nmos w=78u l=0.13u ng=26 rfmode=1
XM3s seg_d seg_drain seg_s 0 sg13_lv_nmos w=78u l=0.13u ng=26 rfmode=1
XM2d seg_d seg_dump seg_s 0 sg13_lv_nmos w=78u l=0.13u ng=26 rfmode=1
XM3d seg_d seg_dump seg_s 0 sg13_lv_nmos w=78u l=0.13u ng=26 rfmode=1

.control
set num_threads=1
save v(low_gain) v(vdd) v(vcas) v(seg_drain) v(seg_dump) v(xdut.hold) i(vsense_cas) i(vsense_drain) i(vsense_dump) i(vsup)
tran 0.1n 1020n

* low_gain edges at the pin
let lg_share = v(low_gain)/v(vdd)
meas tran t_rise when lg_share=0.5 rise=1
meas tran t_fall when lg_share=0.5 fall=1

* distance of each segment net from vcas and from the hold level
* The held net is judged against hold itself, which lifts while a released
* net falls into Chold.
let drain_on = abs(v(seg_drain) - v(vcas))
let drain_off = abs(v(seg_drain) - v(xdut.hold))
let dump_on = abs(v(seg_dump) - v(vcas))
let dump_off = abs(v(seg_dump) - v(xdut.hold))

* rising edge: seg_dump released to vcas, seg_drain held at hold
meas tran rise_dump_last when dump_on=0.01 fall=last from=t_rise to=t_fall
meas tran rise_drain_last when drain_off=0.01 fall=last from=t_rise to=t_fall
meas tran rise_dump_tail max dump_on from=t_fall-100n to=t_fall
meas tran rise_drain_tail max drain_off from=t_fall-100n to=t_fall

* falling edge: seg_drain released to vcas, seg_dump held at hold
meas tran fall_drain_last when drain_on=0.01 fall=last from=t_fall to=1020n
meas tran fall_dump_last when dump_off=0.01 fall=last from=t_fall to=1020n
meas tran fall_drain_tail max drain_on from=920n to=1020n
meas tran fall_dump_tail max dump_off from=920n to=1020n

* dip of vcas at each edge and the peak currents in the pins
meas tran vcas_before find v(vcas) at=t_rise
meas tran vcas_rise_min min v(vcas) from=t_rise to=t_fall
meas tran vcas_fall_min min v(vcas) from=t_fall to=1020n
let vcas_dip_mv = (vcas_before - min(vcas_rise_min, vcas_fall_min))*1e3
let vcas_pin_ma = abs(i(vsense_cas))*1e3
let seg_drain_pin_ma = abs(i(vsense_drain))*1e3
let seg_dump_pin_ma = abs(i(vsense_dump))*1e3
let vdd_pin_ma = abs(i(vsup))*1e3
meas tran vcas_peak_ma max vcas_pin_ma
meas tran seg_drain_peak_ma max seg_drain_pin_ma
meas tran seg_dump_peak_ma max seg_dump_pin_ma
meas tran vdd_peak_ma max vdd_pin_ma
meas tran vcas_end_ma find vcas_pin_ma at=1000n
let vcas_leak_na = vcas_end_ma*1e6
print vcas_dip_mv vcas_leak_na

* hold level before each edge and its largest excursion after it
meas tran hold_rise_before find v(xdut.hold) at=t_rise
meas tran hold_rise_max max v(xdut.hold) from=t_rise to=t_fall
meas tran hold_rise_min min v(xdut.hold) from=t_rise to=t_fall
meas tran hold_fall_before find v(xdut.hold) at=t_fall
meas tran hold_fall_max max v(xdut.hold) from=t_fall to=1020n
meas tran hold_fall_min min v(xdut.hold) from=t_fall to=1020n
let hold_level_mv = hold_rise_before*1e3
let hold_rise_excursion_mv = max(hold_rise_max - hold_rise_before, hold_rise_before - hold_rise_min)*1e3
let hold_fall_excursion_mv = max(hold_fall_max - hold_fall_before, hold_fall_before - hold_fall_min)*1e3
print hold_level_mv hold_rise_excursion_mv hold_fall_excursion_mv

* print a settle time only where both nets end inside their bands
if rise_dump_tail < 0.01 & rise_drain_tail < 0.01
  let rise_settle_ns = (max(rise_dump_last, rise_drain_last) - t_rise)*1e9
  print rise_settle_ns
end
if fall_drain_tail < 0.01 & fall_dump_tail < 0.01
  let fall_settle_ns = (max(fall_drain_last, fall_dump_last) - t_fall)*1e9
  print fall_settle_ns
end
if rise_dump_tail < 0.01 & rise_drain_tail < 0.01 & fall_drain_tail < 0.01 & fall_dump_tail < 0.01
  let step_settle_ns = max(rise_settle_ns, fall_settle_ns)
  print step_settle_ns
end
.endc
.end
