Velqa wake-up from power-down
.param iref_start=50u iref_delay=0 lo_high={vdd} glitch=0
.include wake_body.sp
.end
