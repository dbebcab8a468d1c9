Velqa noise figure
.include harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* antenna source with a noiseless resistor
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0

* power-up
Vpd pdd 0 0

.include measure/noise_figure.sp
.end
