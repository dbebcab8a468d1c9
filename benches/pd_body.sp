* Supply current held in power-down with the reference current off

.include harness.sp

* antenna source at rest
Vemf emf 0 0
Rs emf rfin 50

* power-down held
Vpd pdd 0 {vdd}

.tran 1n 2u
.include measure/idle_current.sp
