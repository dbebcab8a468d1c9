Known answer for the power-down current
* expect idd_ua 0.5 0.001

Vsup vsup 0 1.32
Iload vsup 0 PWL(0 2u 1u 0.5u)

.tran 1n 2u
.include ../../benches/measure/idle_current.sp
.end
