Velqa whole LNA, released from power-down, amplifying a -30 dBm tone
.include harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* -30 dBm available from 50 ohm is 20 mV peak EMF
Vemf emf 0 SIN(0 20m 2.44e9 1.2u)
Rs emf rfin 50

* power-down released at 0
Vpd pdd 0 PWL(0 {vdd} 0.2n 0)

.options method=trap
.tran 10p 1.2302u
.include measure/fundamental_gain.sp
.end
