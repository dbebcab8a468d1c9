Velqa AC gain, balance and input match in both gain modes
.include harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* antenna source
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50

* power-up
Vpd pdd 0 0

.include measure/ac_figures.sp
.include measure/ac_low_gain.sp
.end
