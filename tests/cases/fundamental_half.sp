Known answer for the gain from fundamentals, output half the pin
* expect gain_db -6.0206 0.02

* 100 mV at the pin, 50 mV differential
Vin rfin 0 SIN(0 100m 2.44e9 0 0 0)
Vp outp 0 SIN(0.4 0.025 2.44e9 0 0 0)
Vn outn 0 SIN(0.4 -0.025 2.44e9 0 0 0)

.tran 2p 1.2302u 1.2u 4p
.include ../../benches/measure/fundamental_gain.sp
.end
