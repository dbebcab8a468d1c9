Known answer for the ringing ratio of a growing oscillation
* expect ring_ratio 2.0 0.01
* Written by ringing_cases.tcl.

* cosines centred on each window, on a 50 mV/us ramp
Vae_p ae_p 0 PWL(0 0 200.5n 0 200.6n 10m 203.4n 10m 203.5n 0 300.5n 0 300.6n 10m 303.4n 10m 303.5n 0)
Val_p al_p 0 PWL(0 0 214.5n 0 214.6n 20m 220.4n 20m 220.5n 0 314.5n 0 314.6n 0.1m 320.4n 0.1m 320.5n 0)
Bp outp 0 V = 0.4 + 5e4*time + v(ae_p)*cos(6.283185307*2.5e9*(time - 202e-9)) + v(al_p)*cos(6.283185307*2.4e9*(time - 217.5e-9))
Rload_p outp 0 1k
Vae_n ae_n 0 PWL(0 0 200.5n 0 200.6n 10m 203.4n 10m 203.5n 0 300.5n 0 300.6n 10m 303.4n 10m 303.5n 0)
Val_n al_n 0 PWL(0 0 214.5n 0 214.6n 0.1m 220.4n 0.1m 220.5n 0 314.5n 0 314.6n 0.1m 320.4n 0.1m 320.5n 0)
Bn outn 0 V = 0.4 + 5e4*time + v(ae_n)*cos(6.283185307*2.5e9*(time - 202e-9)) + v(al_n)*cos(6.283185307*2.4e9*(time - 217.5e-9))
Rload_n outn 0 1k

.tran 5p 330n 150n 5p
.include ../../benches/measure/ringing.sp
.end
