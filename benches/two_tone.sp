Velqa two-tone intercept on transistors, tones at 2.40 and 2.42 GHz
.include harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}
.param tone_dbm=-30

* two tones of equal available power from 50 ohm
.param tone_emf={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
Vtone1 emf mid SIN(0 {tone_emf} 2.40e9)
Vtone2 mid 0 SIN(0 {tone_emf} 2.42e9)
Rs emf rfin 50

* power-up
Vpd pdd 0 0

.tran 1p 80n 28n 1p
.include measure/two_tone.sp
.end
