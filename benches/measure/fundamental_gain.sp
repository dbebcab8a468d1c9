* Gain from the fundamentals
.control
run

* fundamentals over 49 cycles after 10 ns of settling
let w = 2*pi*2.44e9
let vdm = v(outp) - v(outn)
let vin = v(rfin)
let dm_cos = vdm*cos(w*time)
let dm_sin = vdm*sin(w*time)
let in_cos = vin*cos(w*time)
let in_sin = vin*sin(w*time)
meas tran dm_c integ dm_cos from=1.21u to=1.230082u
meas tran dm_s integ dm_sin from=1.21u to=1.230082u
meas tran in_c integ in_cos from=1.21u to=1.230082u
meas tran in_s integ in_sin from=1.21u to=1.230082u
let gain_db = 10*log10((dm_c^2 + dm_s^2)/(in_c^2 + in_s^2))
print gain_db
.endc
