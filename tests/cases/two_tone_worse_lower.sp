Known answer for the two-tone intercept, worse on the lower side
* expect iip3_dbm -3.0103 0.02

* two tones of 20 mV EMF each, -30 dBm available from 50 ohm
Vt1 emf mid SIN(0 0.02 2.40e9)
Vt2 mid 0 SIN(0 0.02 2.42e9)

* output tones 0.2 V, products 0.0004 V below and 0.0002 V above
Vo1 outp o1 SIN(0 0.2 2.40e9)
Vo2 o1 o2 SIN(0 0.2 2.42e9)
Vo3 o2 o3 SIN(0 0.0004 2.38e9)
Vo4 o3 0 SIN(0 0.0002 2.44e9)
Vn outn 0 0

.tran 1p 80n 28n 1p
.include ../../benches/measure/two_tone.sp
.end
