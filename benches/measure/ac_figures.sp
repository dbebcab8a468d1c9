* Gain, balance and reflection over the band
.control
ac lin 22 2.4e9 2.4835e9

* gain and balance from the follower outputs
let vdm = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let gain_db = db(vdm/v(rfin))
let balance_db = db(vcm/vdm)

* reflection against 50 ohm
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let s11_db = db((zin - 50)/(zin + 50))

let gain_min_db = vecmin(gain_db)
let balance_max_db = vecmax(balance_db)
let s11_max_db = vecmax(s11_db)
print gain_min_db balance_max_db s11_max_db
.endc
