* LNA gain-step switch
.subckt lna_step low_gain pd vcas seg_drain seg_dump vdd vss

* buffer low_gain and pd
XMlg1n lgb low_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ logic
XMlg1p lgb low_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice n for weak pmos
XMlg2n lgi lgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ logic
XMlg2p lgi lgb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice n for weak pmos
XMpdn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ logic
XMpdp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice n for weak pmos

* release the drain segments only in the high-gain mode and powered up
XMdrain_p1 drain_off lgb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
XMdrain_p2 drain_off pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
XMdrain_n1 drain_off lgb drain_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, twice the inverter
XMdrain_n2 drain_n pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, twice the inverter

* release the dump segments only in the low-gain mode and powered up
XMdump_p1 dump_off lgi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
XMdump_p2 dump_off pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
XMdump_n1 dump_off lgi dump_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, twice the inverter
XMdump_n2 dump_n pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, twice the inverter

* make the hold level of the segment gates
* A copy of a cascode finger from vcas sits about where x0 does, so a
* released group is held near zero gate-source voltage rather than 0.3 V
* below its source. The RF model of a group held that far off stalls
* ngspice's time step at -40 C, and the smaller gate swing halves the dip
* that a mode change puts on vcas. The follower can only source, so Chold
* takes the charge of a net that falls from vcas.
XMhold_ref vdd vcas hold vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 20 uA per um, near the cascodes, so hold sits within about 20 mV of x0
XRhold hold vss vss rppd w=0.5u l=28u $ 15 kohm of unsalicided poly in one straight piece, about 20 uA
XChold hold vss cap_cmim w=30u l=30u $ 1.35 pF, a released net lifts it about 0.2 V

* pass vcas to a segment net, or hold it
* An NMOS would have about 0.13 V of drive over vcas at slow_cold, so vcas
* passes through PMOS devices. Their nwell is tied to vcas, which spares them
* the body effect of a well at vdd.
XMpass_drain seg_drain drain_off vcas vcas sg13_lv_pmos w=20u l=0.13u ng=4 $ about 100 ohm at slow_cold
XMhold_drain seg_drain drain_off hold vss sg13_lv_nmos w=4u l=0.13u ng=1 $ holds the gates off
XMpass_dump seg_dump dump_off vcas vcas sg13_lv_pmos w=20u l=0.13u ng=4 $ as XMpass_drain
XMhold_dump seg_dump dump_off hold vss sg13_lv_nmos w=4u l=0.13u ng=1 $ as XMhold_drain

.ends lna_step
