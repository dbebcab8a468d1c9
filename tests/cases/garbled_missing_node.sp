A deck without the outn node must fail
* expect-fail

Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
Rin rfin 0 50
Ep outp 0 rfin 0 1

.include ../../benches/measure/ac_figures.sp
.end
