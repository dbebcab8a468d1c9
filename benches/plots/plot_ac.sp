Velqa gain, balance and reflection curves for the datasheet
.include ../harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* antenna source
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50

* power-up
Vpd pdd 0 0

.control
ac lin 101 2.2e9 2.7e9
let vdm = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let gain_db = db(vdm/v(rfin))
let balance_db = db(vcm/vdm)
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let s11_db = db((zin - 50)/(zin + 50))
set wr_singlescale
wrdata $ROOT/build/plots/ac.txt gain_db balance_db s11_db
.endc
.end
