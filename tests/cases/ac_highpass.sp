Known answer for the band figures, gain rising with frequency
* expect gain_min_db 20*log10(hypot(1, 2*$rb)/hypot(1, $rb)) 0.01
* expect balance_max_db 20*log10(1/(2*hypot(1, 2*$rb))) 0.01
* expect s11_max_db 20*log10(0.5) 0.01
* rb is the bottom band edge over the zero at 2.44 GHz

* source into 150 ohm
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
Rin rfin 0 150

* outp through a high-pass at 2.44 GHz, outn the inverted pin
Ebuf xb 0 rfin 0 1
Czero xb x 65.2283f
Rzero x 0 1k
Ep outp 0 x 0 1
En outn 0 rfin 0 -1

.include ../../benches/measure/ac_figures.sp
.end
