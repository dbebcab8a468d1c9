Velqa wake-up with the reference arriving at the pd edge
.param iref_start=0 iref_delay=100n lo_high={vdd} glitch=0
.include wake_body.sp
.end
