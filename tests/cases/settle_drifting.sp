A supply current still ramping at the end gives no settle time
* expect-absent idd_settle_ns
* expect cm_settle_ns 0 0.5

* pd falls at 100 ns
Vpd pdd 0 PWL(0 1.2 100n 1.2 100.2n 0)
Vsup vsup 0 1.2

* current still climbing 4% over the last 100 ns
Iload vsup 0 PWL(0 0 100n 0 2.9u 5m 3.11u 6m)

* common mode steps with the pd edge
Vp outp 0 PWL(0 0 100n 0 100.2n 0.4)
Vn outn 0 PWL(0 0 100n 0 100.2n 0.4)

Iref 0 iref 50u
Rpin iref 0 10k

.tran 0.2n 3.11u
.include ../../benches/measure/settling.sp
.end
