* Noise split case: a renumbered core in the shape that signoff assembles
.include cells.spice
.subckt inductor a b l=1n q=10
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/q} tc1=3.9e-3
.ends inductor
.subckt lna rfin outp outn pd iref vdd vss
Xcore in g1 vb1 s0 s1 d0 d1 nbias vcas fc vdd vss lna_core
Xbias iref pd nbias vcas fc vfg vbf vdd vss lna_bias
Xfoln d0 outn vfg vbf vdd vss lna_follower
Xfolp d1 outp vfg vbf vdd vss lna_follower
XL1 vdd d1 inductor l=15n q=10
XL2 s1 vss inductor l=1.5n q=10
XL3 rfin in inductor l=9n q=15
XL4 d0 vdd inductor l=15n q=10
XL5 vb1 g1 inductor l=6.2n q=15
XL6 s0 vss inductor l=1.1n q=10
Cw_rfin rfin vss 40f
.ends lna
Rsup vsup vdd 1
Rpd pdd pd 500
Vsup vsup 0 PULSE({vdd} {vdd + supply_step} {supply_step_at} 20p 20p 1 2)
Xdut rfin outp outn pd iref vdd 0 lna
Rload outp outn 1meg
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
.control
noise v(outp,outn) Vemf lin 1 2.44e9 2.44e9 1
.endc
.end
