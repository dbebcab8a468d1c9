* Power-down supply current
.control
run
let idd = -i(Vsup)
meas tran idd_avg avg idd from=1.9u to=2u
let idd_ua = idd_avg*1e6
print idd_ua
.endc
