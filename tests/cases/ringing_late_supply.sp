Known answer for the ringing ratio, worst after the supply kick on outn
* expect ring_ratio 0.03 0.0005

* outp: 10 mV early and 0.1 mV late after each kick
Vp outp 0 PWL(0 0 201n 0 202n 10m 203n 0 216n 0 217n 0.1m 218n 0
+ 301n 0 302n 10m 303n 0 316n 0 317n 0.1m 318n 0)

* outn: 10 mV early, 0.2 mV late after the input kick, 0.3 mV after the supply kick
Vn outn 0 PWL(0 0 201n 0 202n 10m 203n 0 216n 0 217n 0.2m 218n 0
+ 301n 0 302n 10m 303n 0 316n 0 317n 0.3m 318n 0)

.tran 20p 330n 150n 20p
.include ../../benches/measure/ringing.sp
.end
