Velqa power-down current, both mixer switch gates at vss
.param iref_start=0 iref_delay=1 lo_high=0
.include pd_body.sp
.end
