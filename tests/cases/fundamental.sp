Known answer for the gain from fundamentals, with a harmonic and an offset
* expect gain_db 20 0.02

* 50 mV at the pin, 0.5 V differential with a phase shift
Vin rfin 0 SIN(0 50m 2.44e9 0 0 0)
Vp outp p2 SIN(0.4 0.3 2.44e9 0 0 40)
Vp2 p2 0 SIN(0 0.05 4.88e9 0 0 0)
Vn outn 0 SIN(0.4 -0.2 2.44e9 0 0 40)

.tran 2p 1.2302u 1.2u 4p
.include ../../benches/measure/fundamental_gain.sp
.end
