* Noise figure over the band
.control
noise v(outp,outn) Vemf lin 22 2.4e9 2.4835e9
setplot noise1

* noise factor against the source at 290 K
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_db = 10*log10(factor)
let nf_max_db = vecmax(nf_db)
print nf_max_db
.endc
