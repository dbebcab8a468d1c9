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

* power-down and gain-step drivers
* low_gain starts low, or high with lg_first=1, and is inverted from lg_rise
* to lg_fall. The defaults hold it low for any run of this project.
.param lg_first=0 lg_rise=1 lg_fall=2
Rpd pdd pd 500
Vlg lgd 0 PWL(0 {vdd*lg_first} {lg_rise} {vdd*lg_first} {lg_rise + 200p} {vdd*(1 - lg_first)} {lg_fall} {vdd*(1 - lg_first)} {lg_fall + 200p} {vdd*lg_first})
Rlg lgd low_gain 500

* device under test and its mixer loads
Xdut rfin outp outn pd low_gain iref vdd 0 lna
Xmixp outp lohi lolo 0 mixer_pair
Xmixn outn lohi lolo 0 mixer_pair
Vlohi lohi 0 {lo_high}
Vlolo lolo 0 0
