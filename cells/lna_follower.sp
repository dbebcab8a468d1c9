* Follower to the mixer
.subckt lna_follower in out vfg vbf vdd vss

* coupling and gate feed
* Cc has its bottom plate on in, so that the plate's parasitic loads the tank and not the gate.
XCc gf in cap_cmim w=30u l=30u $ 1.35 pF, 96% of the gate swing
XRg vfg gf vss rsil w=0.5u l=105u $ 1.45 kohm, supply steps on gf decay in 2 ns

* follower
XMf vdd gf out vss sg13_lv_nmos w=240u l=0.13u ng=48 $ 5 uA per um, gm against its own and the sink noise

* current sink
* The 1 um fingers match the bias diode, so the 60:1 ratio holds without a narrow-width offset.
XMs out vbf vss vss sg13_lv_nmos w=60u l=0.5u ng=60 $ 60 x the 20 uA diode

* dummy fingers at the ends of the sink row, drain and source on vss
* Their gates share the vbf strap, so LVS sees them as devices.
XMsD0 vss vbf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ left end
XMsD1 vss vbf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ right end

* sink gate bypass
* Cb holds vbf still against the sink's drain-gate coupling, which otherwise costs 5% of gain.
XCb vbf vss cap_cmim w=30u l=30u $ 1.35 pF, well above the sink's Cgd

.ends lna_follower
