Velqa ringing after a kick at the input and on the supply
.include harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}
.param supply_step=20m supply_step_at=300n

* 20 mV EMF step at 200 ns
Vemf emf 0 PULSE(0 20m 200n 20p 20p 1 2)
Rs emf rfin 50

* power-up
Vpd pdd 0 0

.tran 2p 330n 150n 5p
.include measure/ringing.sp
.end
