Velqa noise figure curve for the datasheet
.include ../harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* antenna source with a noiseless resistor
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0

* power-up
Vpd pdd 0 0

.control
noise v(outp,outn) Vemf lin 51 2.2e9 2.7e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
wrdata $ROOT/build/plots/noise.txt nf_db
.endc
.end
