Velqa wake-up with the reference arriving 200 ns after the pd edge
.param iref_start=0 iref_delay=300n lo_high={vdd} glitch=0
.include wake_body.sp
.end
