* Release from power-down with no RF, settle times and supply power
* pd falls at 100 ns. With glitch=1 it is asserted again 150 ns later for
* 100 ns, halfway through the fast-charge pulse, and the last fall counts.

.include harness.sp

* antenna source at rest
Vemf emf 0 0
Rs emf rfin 50

* power-down edges
Vpd pdd 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 250n 0 250.2n {vdd*glitch} 350n {vdd*glitch} 350.2n 0)

.tran 0.2n {3.11u + 250n*glitch}
.include measure/settling.sp
