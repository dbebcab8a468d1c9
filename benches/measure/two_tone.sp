* Two-tone intercept from the tones and the third-order products
.control
run

* complex amplitude of vdm at each frequency over whole cycles of 20 MHz
let vdm = v(outp) - v(outn)
let freqs = vector(4)
let freqs[0] = 2.38e9
let freqs[1] = 2.40e9
let freqs[2] = 2.42e9
let freqs[3] = 2.44e9
let amps = vector(4)
let k = 0
while k < 4
  let w = 2*pi*freqs[k]
  let part_c = vdm*cos(w*time)
  let part_s = vdm*sin(w*time)
  meas tran sum_c integ part_c from=30n to=80n
  meas tran sum_s integ part_s from=30n to=80n
  let amps[k] = 2*sqrt(sum_c^2 + sum_s^2)/50n
  let k = k + 1
end

* one tone of the source EMF
let w = 2*pi*2.40e9
let emf_c = v(emf)*cos(w*time)
let emf_s = v(emf)*sin(w*time)
meas tran sum_c integ emf_c from=30n to=80n
meas tran sum_s integ emf_s from=30n to=80n
let tone_emf = 2*sqrt(sum_c^2 + sum_s^2)/50n

* intercept against the available power of one tone, lower side and upper side
let tone_dbm = 10*log10(tone_emf^2/(8*50)/1e-3)
let iip3_low = tone_dbm + (db(amps[1]) - db(amps[0]))/2
let iip3_high = tone_dbm + (db(amps[2]) - db(amps[3]))/2
let fund_db = db(amps[1])
let im3_low_db = db(amps[0])
let im3_high_db = db(amps[3])
print fund_db im3_low_db im3_high_db
let sides = vector(2)
let sides[0] = iip3_low
let sides[1] = iip3_high
let iip3_dbm = vecmin(sides)
print iip3_dbm
.endc
