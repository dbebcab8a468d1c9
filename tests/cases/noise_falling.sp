Known answer for the noise figure, falling with frequency
* expect nf_max_db 10*log10(1 + 300.15/290*(2500 + pow(1/(2*3.14159265*2.4e9*0.43478e-12), 2))/(500*50)) 0.01

* noiseless source, series capacitor, noisy shunt resistor
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
Cser rfin y 0.43478p
Rsh y 0 500

* differential read-out
Ep outp 0 y 0 0.5
En outn 0 y 0 -0.5

.include ../../benches/measure/noise_figure.sp
.end
