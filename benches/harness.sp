* LNA with supply, reference, power-down driver and mixer loads

.include ../cells/lna.sp
.include mixer_pair.sp

* supply through its source resistance, with an optional step
.param supply_step=0 supply_step_at=1
Vsup vsup 0 PULSE({vdd} {vdd + supply_step} {supply_step_at} 20p 20p 1 2)
Rsup vsup vdd 1

* reference current with its parallel resistance
Iref 0 iref PULSE({iref_start} 50u {iref_delay} 1n 1n 1 2)
Rref iref 0 1meg

* power-down driver
Rpd pdd pd 500

* device under test and its mixer loads
Xdut rfin outp outn pd iref vdd 0 lna
Xmixp outp lohi lolo 0 mixer_pair
Xmixn outn lohi lolo 0 mixer_pair
Vlohi lohi 0 {lo_high}
Vlolo lolo 0 0
