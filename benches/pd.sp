Velqa power-down current, LO-high switch on
.param iref_start=0 iref_delay=1 lo_high={vdd}
.include pd_body.sp
.end
