* Release from power-down with no RF, settle times and supply power
* pd falls at 100 ns. With glitch=1 it is asserted again 200 ns later for
* 100 ns, halfway through the fast-charge pulse, and the last fall counts.

.include harness.sp

* antenna source at rest
Vemf emf 0 0
Rs emf rfin 50

* power-down edges
Vpd pdd 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 300n 0 300.2n {vdd*glitch} 400n {vdd*glitch} 400.2n 0)

.tran 0.2n {3.11u + 300n*glitch}
.include measure/settling.sp
