Velqa power-down current with low_gain high, LO-high switch on
.param iref_start=0 iref_delay=1 lo_high={vdd}
.include pd_body.sp

* hold low_gain high, after the harness's default
.param lg_first=1
.control
meas tran low_gain_v avg v(low_gain) from=1.9u to=2u
print low_gain_v
.endc
.end
