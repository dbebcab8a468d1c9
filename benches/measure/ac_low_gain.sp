* The band figures again in the low-gain mode, and the step between the modes
* The deck keeps its mismatch sample across alterparam and reset, so both
* modes are judged on the same draw.
.control
alterparam lg_first = 1
reset
ac lin 22 2.4e9 2.4835e9
let vdm = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let low_gain_db = db(vdm/v(rfin))
let low_balance_db = db(vcm/vdm)
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let low_s11_db = db((zin - 50)/(zin + 50))

let low_gain_min_db = vecmin(low_gain_db)
let low_balance_max_db = vecmax(low_balance_db)
let low_s11_max_db = vecmax(low_s11_db)
let step_min_db = vecmin(ac1.gain_db - low_gain_db)
print low_gain_min_db low_balance_max_db low_s11_max_db step_min_db
.endc
