A pd that rises and never falls gives no settle time
* expect-absent idd_settle_ns
* expect-absent cm_settle_ns

* pd asserted at 100 ns instead of released
Vpd pdd 0 PWL(0 0 100n 0 100.2n 1.2)
Vsup vsup 0 1.2
Iload vsup 0 PWL(0 0 100n 0 400n 5m)
Vp outp 0 PWL(0 0 100n 0 500n 0.5)
Vn outn 0 PWL(0 0 100n 0 500n 0.3)
Iref 0 iref 50u
Rpin iref 0 10k

.tran 0.2n 3.11u
.include ../../benches/measure/settling.sp
.end
