* Quasi-differential LNA core

.subckt lna_core in g1 vb1 s0 s1 d0 d1 nbias vcas fc seg_drain seg_dump vdd vss

* input device and cascode
XCin g0 in cap_cmim w=52u l=52u $ 4.1 pF, large against Cgs
XM0 x0 g0 s0 vss sg13_lv_nmos w=96u l=0.13u ng=32 rfmode=1 $ 2.6 mA at gm/Id 9.3
XCex0 g0 s0 cap_cmim w=14u l=14u $ 0.29 pF, input Q near 1.4

* cross-coupled device and cascode
XCx g1 x0 cap_cmim w=20u l=20u $ 0.6 pF, with Lg1 gives vg1/x0 near gm2/gm1 and the lead
XM1 x1 g1 s1 vss sg13_lv_nmos w=96u l=0.13u ng=32 rfmode=1 $ as M0
XCex1 g1 s1 cap_cmim w=18u l=18u $ 0.49 pF, sets the magnitude of vgs1

* segmented cascodes
* Six fingers always conduct into the drain. The other 26 conduct into the
* drain in the high-gain mode and into the dump load in the low-gain mode, so
* x0 and x1 always see 32 fingers and the gain steps by about 32/6.
XM2 d0 vcas x0 vss sg13_lv_nmos w=18u l=0.13u ng=6 rfmode=1 $ kept fingers
XM2s d0 seg_drain x0 vss sg13_lv_nmos w=78u l=0.13u ng=26 rfmode=1 $ switched into d0
XM2d dump0 seg_dump x0 vss sg13_lv_nmos w=78u l=0.13u ng=26 rfmode=1 $ switched into the dump
XM3 d1 vcas x1 vss sg13_lv_nmos w=18u l=0.13u ng=6 rfmode=1 $ as M2
XM3s d1 seg_drain x1 vss sg13_lv_nmos w=78u l=0.13u ng=26 rfmode=1 $ as M2s
XM3d dump1 seg_dump x1 vss sg13_lv_nmos w=78u l=0.13u ng=26 rfmode=1 $ as M2d

* Cxd has both plates on x1, in the orientation of Cx. It is inert in the
* schematic and matches the plate parasitics of Cx once the core is extracted.
XCxd x1 x1 cap_cmim w=20u l=20u $ Cx dummy

* drain loads
XRD0 vdd d0 vss rsil w=2u l=59.5u $ 212 ohm de-Q, gain near 21 dB, more costs fast_hot balance
XRD1 vdd d1 vss rsil w=2u l=59.5u $ as RD0

* dump loads to the decoupled supply
* A resistive dump keeps the cascode that x0 and x1 see nearly the same in both
* modes; an AC ground there costs about 3 dB of low-gain balance.
XRdump0 vdd dump0 vss rsil w=2u l=42u $ 150 ohm, a 212 ohm dump leaves the step at 11.8 dB at slow_hot
XRdump1 vdd dump1 vss rsil w=2u l=42u $ as Rdump0

* bias diode on the symmetry axis
* The ratio is 32 and not 25 because M0 sits at a vds near 0.3 V against
* 0.64 V in MB, and at 0.13 um the lower vds costs M0 a fifth of its current.
XMB nbias nbias vss vss sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1 $ one M0 finger

* dummy fingers beside MB, drain and source shorted
* They give MB poly at the finger pitch on both sides. The gates share MB's
* contact bar, so both sit on nbias.
XMBD0 vss nbias vss vss sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1 $ on the source side
XMBD1 nbias nbias nbias vss sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1 $ on the drain side

* bias feeds
XRB0 nbias g0 vss rppd w=0.5u l=19u b=1 $ 20 kohm of unsalicided poly, short, so little capacitance loads it
XRB1 nbias vb1 vss rsil w=0.5u l=28u b=9 $ 3.9 kohm, vb1 settles at slow corners

* fast-charge switches, closed while fc is high
* At slow_cold the gates see only about 0.36 V over nbias, so MF1 is wide.
XMF0 g0 fc nbias vss sg13_lv_nmos w=10u l=0.13u ng=2 $ g0 with Cin
XMF1 vb1 fc nbias vss sg13_lv_nmos w=20u l=0.13u ng=4 $ vb1 with its 15 pF

* bypass and decoupling
* One MIM device holds at most 5,625 um2 (MIM.g), so the large capacitors are
* split into equal devices here as in the layout.
XCvb1a vb1 vss cap_cmim w=50u l=50u $ four make 15 pF, 4.3 ohm at 2.44 GHz
XCvb1b vb1 vss cap_cmim w=50u l=50u $ as Cvb1a
XCvb1c vb1 vss cap_cmim w=50u l=50u $ as Cvb1a
XCvb1d vb1 vss cap_cmim w=50u l=50u $ as Cvb1a
XCvcas vcas vss cap_cmim w=45u l=45u $ 3 pF cascode gate bypass
XCdeca vdd vss cap_cmim w=58u l=58u $ two make 10 pF supply decoupling
XCdecb vdd vss cap_cmim w=58u l=58u $ as Cdeca

.ends lna_core
