* Late over early ringing
.control
run

* early and late peak-to-peak after each kick
meas tran p_early_in pp v(outp) from=201n to=203n
meas tran p_late_in pp v(outp) from=215n to=220n
meas tran n_early_in pp v(outn) from=201n to=203n
meas tran n_late_in pp v(outn) from=215n to=220n
meas tran p_early_sup pp v(outp) from=301n to=303n
meas tran p_late_sup pp v(outp) from=315n to=320n
meas tran n_early_sup pp v(outn) from=301n to=303n
meas tran n_late_sup pp v(outn) from=315n to=320n

let ratios = vector(4)
let ratios[0] = p_late_in/p_early_in
let ratios[1] = n_late_in/n_early_in
let ratios[2] = p_late_sup/p_early_sup
let ratios[3] = n_late_sup/n_early_sup
let ring_ratio = vecmax(ratios)
print ring_ratio
.endc
