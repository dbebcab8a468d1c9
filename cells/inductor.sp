* Lumped inductor
* Series loss is set from Q at 2.44 GHz and 27 C, and grows with the metal's
* temperature coefficient, so a hot corner sees the lower Q.
.subckt inductor a b l=1n q=10
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/q} tc1=3.9e-3
.ends inductor
