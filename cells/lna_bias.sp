* LNA bias and fast-charge one-shot
.subckt lna_bias iref pd nbias vcas fc vfg vbf vdd vss

* buffer pd
XMpd1n pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ logic, drives switch gates
XMpd1p pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice n for weak pmos
XMpd2n pdi pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ logic
XMpd2p pdi pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice n for weak pmos

* take iref in a diode
* The diode stays connected in power-down so the reference current has a path
* to vss. Its source switch is always on and only matches the sinks' switches.
XMref iref iref nref0 vss sg13_lv_nmos w=5u l=1u ng=5 $ 1u fingers as in the sinks, 10 uA each
XMref_sw nref0 vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1 $ same drop as the sink switches

* mirror iref into the pmos side
* The sinks are cut at the source in power-down, with switch widths scaled to
* their currents so every mirror source sees the same few millivolts.
XMsink_p pg iref nsink_p vss sg13_lv_nmos w=2u l=1u ng=2 $ 20 uA pmos reference
XMsink_p_sw nsink_p pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ scaled to 20 uA
XMsink_c pc iref nsink_c vss sg13_lv_nmos w=1u l=1u ng=1 $ 10 uA cascode bias
XMsink_c_sw nsink_c pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ scaled to 10 uA

* set pmos reference with low-voltage cascode
XMpref pref1 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ unit, 20 uA in moderate inversion
XMpref_c pg pc pref1 vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ short for low vdsat

* bias the pmos cascodes
* A weak diode puts pc about 0.16 V below pg, which leaves the
* main devices just in saturation with headroom for nbias at 1.08 V.
XMpcas pc pc vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 $ sets main vsd near 0.19 V at tt

* tie the pmos gates to vdd for AC
* Without these a supply step moves every mirror current until pg and pc
* recharge, and vfg and vcas drift for tens of ns after it.
XCpg pg vdd cap_cmim w=20u l=20u $ 0.6 pF, pg follows vdd steps
XCpc pc vdd cap_cmim w=20u l=20u $ 0.6 pF, pc follows vdd steps

* pull pmos gates up in power-down
XMpg_up pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ gate pull-up only
XMpc_up pc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ gate pull-up only

* source 100 uA into nbias
XMnb nb1 pg vdd vdd sg13_lv_pmos w=50u l=1u ng=10 $ five reference units
XMnb_c nbias pc nb1 vdd sg13_lv_pmos w=50u l=0.5u ng=10 $ five cascode units
XMnb_dn nbias pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds nbias low against leakage

* make vbf
XMbf bf1 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ one unit, 20 uA
XMbf_c vbf pc bf1 vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ one cascode unit
XMbf_d vbf vbf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ 1/60 of a follower sink
XMbf_dn vbf pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down only

* make vcas
* vcas sits a fixed drop above a replica of MB, so x0 keeps the same margin over
* the saturation voltage of M0 at the slow and the fast corners.
XMcs vcas pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ one unit, 20 uA
XRcs vcas cs1 vss rsil w=0.5u l=51u b=19 $ 14.5 kohm, 0.29 V at 20 uA
XMcs_d cs1 cs1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ MB current density
XMcs_dn vcas pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down only

* make vfg
* A replica of the follower at its current density sits on a triode device, so
* vfg tracks the follower's Vgs with body effect and the output stays near 0.4 V.
XMfg vfg pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ one unit, about 20 uA
XMfg_d vfg vfg fg1 vss sg13_lv_nmos w=4u l=0.13u ng=1 $ follower current density
XMfg_r fg1 vfg vss vss sg13_lv_nmos w=0.5u l=1.4u ng=1 $ triode, near 0.4 V at tt
XCfg vfg vss cap_cmim w=36u l=36u $ 1.9 pF, keeps RF and supply steps off vfg
XMfg_dn vfg pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down only

* charge the timing capacitor
XMos os1 pg vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ about 2 uA, keeps the cap small
XMos_c tc pc os1 vdd sg13_lv_pmos w=1u l=1u ng=1 $ keeps the ramp linear
XCt tc vss cap_cmim w=30u l=30u $ 1.35 pF, pulse near 360 ns at tt
XMos_rst tc pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ resets tc in a few ns

* detect the threshold
* The first inverter is long and narrow to limit its crossbar current while tc
* ramps slowly through the threshold.
XMtn tcb tc vss vss sg13_lv_nmos w=0.3u l=2u ng=1 $ weak, low crossbar
XMtp tcb tc vdd vdd sg13_lv_pmos w=0.9u l=2u ng=1 $ trip near vdd/2
XMtbn tch tcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ squares the edge
XMtbp tch tcb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ squares the edge

* drive fc high in power-down or until tc trips
XMfc_n1 fc pdb fcn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives core switch gates
XMfc_n2 fcn tch vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked pair
XMfc_p1 fc pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives core switch gates
XMfc_p2 fc tch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives core switch gates

* dummy fingers beside matched devices
* Each shares the gate of the device beside it and has drain and source on
* one net, so LVS sees it. A dummy with every terminal on one net drops out.
XMpg_d vdd pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ one 5 um finger at each end of the mirror row
XMbf_dd vss vbf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ source side of XMbf_d
XMcs_dd vss cs1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ source side of XMcs_d, as beside MB in the core

.ends lna_bias
