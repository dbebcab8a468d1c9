* Velqa LNA top level
.include lna_core.sp
.include lna_bias.sp
.include lna_follower.sp
.include lna_step.sp
.include inductor.sp

.subckt lna rfin outp outn pd low_gain iref vdd vss

* quasi-differential core
Xcore in g1 vb1 s0 s1 d0 d1 nbias vcas fc seg_drain seg_dump vdd vss lna_core
Xbias iref pd nbias vcas fc vfg vbf vdd vss lna_bias

* gain step
Xstep low_gain pd vcas seg_drain seg_dump vdd vss lna_step

* followers to the mixer
Xfoln d0 outn vfg vbf vdd vss lna_follower
Xfolp d1 outp vfg vbf vdd vss lna_follower

* off-core inductors
XLg rfin in inductor l=8n q=15 $ with Ls0 resonates 0.29 pF plus Cgs and the drawn g0 wiring
XLg1 g1 vb1 inductor l=5.5n q=15 $ detuned from g1 for the lead, set on the extracted segmented core for both modes
XLs0 s0 vss inductor l=1.1n q=10 $ real part of 50 ohm at the input
XLs1 s1 vss inductor l=1.5n q=10 $ set with the balance network
XLd0 vdd d0 inductor l=15n q=10 $ largest that a Q-10 spiral gives in the band; RD0 sets the gain
XLd1 vdd d1 inductor l=15n q=10 $ as Ld0

* estimated route loads
* The blocks are not placed into one macro yet, so the routes between them
* and to the pins are estimates.
Cw_rfin rfin vss 40f $ pad route to Lg
Cw_in in vss 15f
Cw_g1 g1 vss 10f
Cw_s0 s0 vss 10f
Cw_s1 s1 vss 10f
Cw_d0 d0 vss 20f
Cw_d1 d1 vss 20f
Cw_outn outn vss 25f
Cw_outp outp vss 25f
Cw_nbias nbias vss 20f $ bias block to the core's diode
Cw_vcas vcas vss 20f
Cw_fc fc vss 15f
Cw_seg_drain seg_drain vss 15f $ step block to the core's joint
Cw_seg_dump seg_dump vss 15f
Cw_low_gain low_gain vss 15f
Cw_vb1 vb1 vss 10f $ core edge to Lg1
Cw_vfg vfg vss 30f $ shared by both followers
Cw_vbf vbf vss 30f $ shared by both followers
.ends lna
