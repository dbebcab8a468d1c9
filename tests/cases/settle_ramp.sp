Known answer for the settle times, ramps after a falling pd edge
* expect idd_settle_ns 293.9 0.5
* expect cm_settle_ns 389.9 0.5
* expect power_mw 1.2*(5e-3 + 49.5e-6)*1e3 0.001
* expect iref_pin_v 0.5 0.001

* pd falls at 100 ns, edge centre 100.1 ns
Vpd pdd 0 PWL(0 1.2 100n 1.2 100.2n 0)
Vsup vsup 0 1.2

* supply current ramps to 5 mA at 400 ns
Iload vsup 0 PWL(0 0 100n 0 400n 5m)

* outputs ramp to 0.4 V common mode at 500 ns
Vp outp 0 PWL(0 0 100n 0 500n 0.5)
Vn outn 0 PWL(0 0 100n 0 500n 0.3)

* reference pin held at 0.5 V
Iref 0 iref 50u
Rpin iref 0 10k

.tran 0.2n 3.11u
.include ../../benches/measure/settling.sp
.end
