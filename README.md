# Velqa

Velqa is a 2.4 GHz quasi-differential low-noise amplifier hard macro for IHP SG13G2. It takes a single-ended 50 ohm antenna input and drives a fully differential passive mixer without a balun. A power-down pin and a defined wake-up let the radio duty-cycle it.

The input device M0 is an inductively degenerated common-source stage. Its cascode node x0 drives the gate of M1 through the cross-coupling capacitor Cx, so M1 carries a current in antiphase with M0's. Lg1 terminates the gate of M1 to the bypassed bias node vb1, and the dummy Cxd gives x1 the same plate parasitics that Cx puts on x0. Both branches are cascoded into drain inductors, and two AC-coupled NMOS source followers drive the mixer switch pairs. Every inductor is a lumped model outside the core.

```
 rfin -Lg- in -Cin- g0 -[M0]- x0 -[M2]- d0 -Cc- follower - outn     Ld0, Ld1: vdd to d0, d1
                    |    |     |                                   Ls0, Ls1: s0, s1 to vss
                   RB0  s0     Cx
                    |          |
 iref -[bias]- nbias (MB)      g1 -[M1]- x1 -[M3]- d1 -Cc- follower - outp
                    |          |    |     |
                   RB1 - vb1 -Lg1  s1    Cxd (both plates on x1)
```

## Results

Every figure below comes from the schematic (kit transistor models with junction areas and estimated wire loads) in the sign-off run `signoff run signoff/velqa.toml`, which CI makes on every landing. The core is not laid out yet, so no figure comes from an extracted layout, and the model rows are not measured because the model is not written yet.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| differential gain, pin to mixer, lowest in band | at least 10 dB | 19.2 dB at tt, 16.8 dB worst | fast_cold | schematic |
| noise figure, highest in band | at most 5.0 dB | 3.6 dB at tt, 4.38 dB worst | slow_hot | schematic |
| common mode over differential, 30 mismatch samples | at most -20 dB | -34.2 dB at tt, -26.6 dB worst | slow_cold | schematic |
| supply power at tt | at most 12 mW | 9.24 mW | tt | schematic |
| supply current settled after release | at most 1000 ns | 275 ns at tt, 504 ns worst | slow_cold | schematic |
| output common mode settled after release | at most 1000 ns | 406 ns at tt, 436 ns worst | fast_hot | schematic |
| power-down supply current | at most 2 uA | 0.37 uA | fast_hot | schematic |
| whole LNA in transient, -30 dBm tone | at least 10 dB | 19.4 dB at tt, 16.9 dB worst | fast_cold | schematic |
| late over early ringing | at most 0.05 | 0.013 | fast_cold | schematic |
| two-tone IIP3 | at least -10 dBm | not measured | | model (not built) |
| model against transistors | within 1 dB | not measured | | model (not built) |
| S11 (stretch) | at most -10 dB | -20.9 dB at tt, -14.5 dB worst | fast_hot | schematic |
| noise figure (stretch) | at most 4.5 dB | 4.38 dB | slow_hot | schematic |

A transistor two-tone run on the schematic (`make record-two-tone`, recorded in runs/two_tone.txt) gives an intercept of -3.8 dBm at tt and -5.9 dBm at slow_cold. It is a record and not the iip3 row, which the specification judges on the model. The datasheet in doc/datasheet.md gives every corner, and doc/design_notes.md the sizing and the failures met on the way.

## Getting started

You need `signoff`, ngspice 45, tclsh, make and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`. `signoff` is the sign-off command of the project. Its last line decides the outcome, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

Run the sign-off on every configuration and print the open items:

    make

Run the measurement tests and then the sign-off, as CI does:

    make test

While you design, run one bench at one corner with `make sim BENCH=ac CORNER=tt` (the same as `signoff sim signoff/velqa.toml ac --corner tt`).

## Pins

| pin | use |
|---|---|
| rfin | RF input from a 50 ohm source, DC-blocked inside the core |
| outp, outn | follower outputs, each loaded by one passive-mixer switch pair |
| pd | power-down, high is off, CMOS levels |
| iref | 50 uA reference current into the pin |
| vdd | 1.08 to 1.32 V |
| vss | ground and substrate |

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: lna (top level), lna_core, lna_bias, lna_follower, inductor |
| benches/ | ngspice testbenches, the mixer fixture, the shared harness and the measurement fragments in benches/measure |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | measurement tests on signals with known answers (tests/cases) |
| runs/ | recorded runs outside CI and their configurations |
| scripts/ | the plot script |
| doc/ | datasheet, design notes, design review and plots |

## Recorded runs

These make targets run outside CI and write their output to runs/.

| target | what it runs |
|---|---|
| record-wake | wake-up with iref on, iref at the pd edge, iref 200 ns late, and pd asserted again 200 ns into the fast-charge pulse, at tt, slow_cold and fast_hot |
| record-pd | power-down current with the LO-high switch on and with both switch gates at vss, at fast_hot and tt |
| record-two-tone | transistor two-tone intercept at tt and slow_cold |
| crossings | every row's bench at the crossed corners of transistors, passives, supply and temperature |
| plots | the datasheet curves in doc/img, from the schematic |

## Open items

signoff/pending lists what is not met or not built yet, and CI prints it. In this release these are the Verilog-A model with its rows (iip3 and model_gain), the drawn core with its extracted configuration and its own rule scripts, the recorded transistor two-tone run on the extracted core, and the planted faults in the model and the layout. One planted circuit fault (tests/faults/cxd_top_plate_to_vss.patch) is in place and must fail the balance_all_corners row.
