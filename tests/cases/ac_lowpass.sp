Known answer for the band figures, gain falling with frequency
* expect gain_min_db 20*log10(hypot(2, $rt)/hypot(1, $rt)) 0.01
* expect balance_max_db 20*log10($rt/(2*hypot(2, $rt))) 0.01
* expect s11_max_db 20*log10(1.0/3) 0.01
* rt is the top band edge over the pole at 2.44 GHz

* source into 100 ohm
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
Rin rfin 0 100

* outp through a pole at 2.44 GHz, outn the inverted pin
Ebuf xb 0 rfin 0 1
Rpole xb x 1k
Cpole x 0 65.2283f
Ep outp 0 x 0 1
En outn 0 rfin 0 -1

.include ../../benches/measure/ac_figures.sp
.end
