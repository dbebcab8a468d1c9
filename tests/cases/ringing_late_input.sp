Known answer for the ringing ratio, worst after the input kick on outp
* expect ring_ratio 0.05 0.0005

* outp: 4 mV early and 0.2 mV late after the input kick, quiet after the supply kick
Vp outp 0 PWL(0 0 201n 0 202n 4m 203n 0 216n 0 217n 0.2m 218n 0
+ 301n 0 302n 10m 303n 0 316n 0 317n 0.1m 318n 0)

* outn: ratio 0.01 after both kicks
Vn outn 0 PWL(0 0 201n 0 202n 10m 203n 0 216n 0 217n 0.1m 218n 0
+ 301n 0 302n 10m 303n 0 316n 0 317n 0.1m 318n 0)

.tran 20p 330n 150n 20p
.include ../../benches/measure/ringing.sp
.end
