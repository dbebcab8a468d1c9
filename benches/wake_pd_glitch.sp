Velqa wake-up with pd asserted again halfway through the fast-charge pulse
.param iref_start=50u iref_delay=0 lo_high={vdd} glitch=1
.include wake_body.sp
.end
