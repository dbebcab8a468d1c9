Known answer for the noise figure, rising with frequency
* expect nf_max_db 10*log10(1 + 300.15/290*(2500 + pow(2*3.14159265*2.4835e9*9.7847e-9, 2))/(500*50)) 0.01

* noiseless source, series inductor, noisy shunt resistor
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
Lser rfin y 9.7847n
Rsh y 0 500

* differential read-out
Ep outp 0 y 0 0.5
En outn 0 y 0 -0.5

.include ../../benches/measure/noise_figure.sp
.end
