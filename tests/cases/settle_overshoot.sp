Known answer for the settle times, overshoot before the final value
* expect idd_settle_ns 439.9 0.5
* expect cm_settle_ns 200.1 0.5

* pd falls at 100 ns, edge centre 100.1 ns
Vpd pdd 0 PWL(0 1.2 100n 1.2 100.2n 0)
Vsup vsup 0 1.2

* 5.5 mA at 300 ns, back to 5 mA at 600 ns
Iload vsup 0 PWL(0 0 100n 0 300n 5.5m 600n 5m)

* common mode steps to 0.4 V at 300 ns
Vp outp 0 PWL(0 0 300n 0 300.2n 0.4)
Vn outn 0 PWL(0 0 300n 0 300.2n 0.4)

Iref 0 iref 50u
Rpin iref 0 10k

.tran 0.2n 3.11u
.include ../../benches/measure/settling.sp
.end
