* Settle times and power after release
.control
run

* last pd edge and the averaging window
let pd_share = v(pdd)/v(vsup)
meas tran t_edge when pd_share=0.5 fall=last
let t_stop = t_edge + 3u
meas tran iref_pin_v find v(iref) at=99n

* supply current and its settle time
let idd = -i(Vsup)
meas tran idd_final avg idd from=t_stop-100n to=t_stop
let idd_error = abs(idd - idd_final)/idd_final
meas tran idd_last when idd_error=0.02 fall=last
meas tran idd_tail max idd_error from=t_stop-100n to=t_stop

* output common mode and its settle time
let vcm = (v(outp) + v(outn))/2
meas tran vcm_final avg vcm from=t_stop-100n to=t_stop
let vcm_error = abs(vcm - vcm_final)
meas tran vcm_last when vcm_error=0.01 fall=last
meas tran vcm_tail max vcm_error from=t_stop-100n to=t_stop

* supply and reference power over the window
let iref_in = 50u - v(iref)/1meg
meas tran iref_final avg iref_in from=t_stop-100n to=t_stop
let vsup_v = v(vsup)
meas tran vsup_final avg vsup_v from=t_stop-100n to=t_stop
let power_mw = vsup_final*(idd_final + iref_final)*1e3
print iref_pin_v power_mw

* print a settle time only where the signal ends inside its band
if idd_tail < 0.02
  let idd_settle_ns = (idd_last - t_edge)*1e9
  print idd_settle_ns
end
if vcm_tail < 0.01
  let cm_settle_ns = (vcm_last - t_edge)*1e9
  print cm_settle_ns
end
.endc
