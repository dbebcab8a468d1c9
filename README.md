# Velqa

Velqa is a 2.4 GHz quasi-differential low-noise amplifier hard macro for IHP SG13G2. It takes a single-ended 50 ohm antenna input and drives a fully differential passive mixer without a balun. A power-down pin and a defined wake-up let the radio duty-cycle it, and a low_gain pin steps the gain down by about 13 dB for strong signals.

The input device M0 is an inductively degenerated common-source stage. Its cascode node x0 drives the gate of M1 through the cross-coupling capacitor Cx, so M1 carries a current in antiphase with M0's. Lg1 terminates the gate of M1 to the bypassed bias node vb1, and the dummy Cxd gives x1 the same plate parasitics that Cx puts on x0. Both branches are cascoded into drain inductors, and two AC-coupled NMOS source followers drive the mixer switch pairs. Every inductor is a lumped model outside the core. Each cascode is split into 6 fingers that always conduct into the drain, 26 that conduct into the drain in the high-gain mode and 26 that conduct into a 150 ohm dump load in the low-gain mode, so the RF branch sees the same cascode in both modes. The switch block lna_step selects the groups from low_gain.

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

Every figure below comes from the sign-off run `signoff run signoff/velqa.toml` (`make signoff`), which CI makes on every landing. lna_core, lna_bias, lna_follower and lna_step are simulated from their extracted layouts (Magic's extraction with the fingers merged back into the schematic's devices, the RF model's gate resistance kept on the core's RF devices), and the inductors as lumped models. The routes between the blocks are not drawn yet, so cells/lna.sp holds estimated loads on them. The source column calls this the extracted blocks. The model rows come from the Verilog-A model, which the model bench fits on that netlist at each corner and then runs. Every row holds with low_gain low unless it names the low-gain mode.

| figure | limit | result | worst corner | source |
|---|---|---|---|---|
| differential gain, pin to mixer, lowest in band | at least 10 dB | 21.2 dB at tt, 18.9 dB worst | fast_cold | extracted blocks |
| noise figure, highest in band | at most 5.0 dB | 3.43 dB at tt, 4.24 dB worst | slow_hot | extracted blocks |
| common mode over differential, 30 mismatch samples at every corner | at most -20 dB | -33.3 dB at tt, -27.7 dB worst | fast_hot | extracted blocks |
| supply power at tt | at most 12 mW | 9.29 mW | tt | extracted blocks |
| supply current settled after release | at most 1000 ns | 282 ns at tt, 630 ns worst | slow_cold | extracted blocks |
| output common mode settled after release | at most 1000 ns | 411 ns at tt, 424 ns worst | slow_hot | extracted blocks |
| power-down supply current | at most 2 uA | 0.67 uA | fast_hot | extracted blocks |
| whole LNA in transient, -30 dBm tone | at least 10 dB | 21.3 dB at tt, 18.9 dB worst | fast_cold | extracted blocks |
| late over early ringing | at most 0.05 | 0.013 | fast_cold | extracted blocks |
| two-tone IIP3, tones at 2.40 and 2.42 GHz | at least -10 dBm | -4.3 dBm at tt, -6.2 dBm worst | slow_cold | model fitted on the extracted blocks |
| model gain against transistors, every band point | at most 1 dB | 0.029 dB at tt, 0.041 dB worst | fast_cold | model against the extracted blocks |
| S11 (stretch) | at most -10 dB | -18.2 dB at tt, -14.5 dB worst | fast_hot | extracted blocks |
| noise figure (stretch) | at most 4.5 dB | 4.24 dB, met | slow_hot | extracted blocks |

The gain-step mode has rows of the project's own, judged at every corner in the same run:

| figure | limit | result | worst corner |
|---|---|---|---|
| gain step, high-gain over low-gain gain, lowest in band | at least 12 dB | 13.2 dB at tt, 12.8 dB worst | slow_hot |
| S11 in the low-gain mode | at most -10 dB | -17.9 dB at tt, -14.2 dB worst | fast_hot |
| balance in the low-gain mode, 30 mismatch samples | at most -20 dB | -27.5 dB at tt, -22.4 dB worst | slow_cold |
| balance in the high-gain mode, 30 mismatch samples (the plan's margin) | at most -24 dB | -33.3 dB at tt, -27.7 dB worst | fast_hot |
| gain within 1 dB after a low_gain edge, either way | at most 200 ns | 2.0 ns at tt, 14.4 ns worst | slow_cold |
| output common mode within 10 mV after a low_gain edge, either way | at most 200 ns | 44 ns at tt, 64 ns worst | fast_hot |
| power-down current with low_gain high | at most 2 uA | 0.67 uA | fast_hot |
| supply power in the low-gain mode over the high-gain mode, at tt | at most 1 | 0.996 (9.26 mW) | tt |

The model's own rows outside its fitting fixture (model and fidelity benches) are met as well, except two listed in the open items: the gain into two switch pairs on each output within 0.041 dB, S11 within 0.23 dB in band and 0.55 dB out of band, the wake-up time within 2.3 ns and the loss under a 5.5 GHz blocker within 0.022 dB.

Each drawn block has its own sign-off, with zero DRC errors in the kit's deck, an LVS match, its extraction and one row on the block alone at every corner. Every one gives SIGNOFF PASS, and its area comes from its LVS check.

| block | configuration | area | row on the block alone |
|---|---|---|---|
| lna_core | `signoff run signoff/velqa_core.toml` | 43,302 um2 (199 um by 217.6 um) | balance, 30 mismatch samples a corner: -27.1 dB worst, at fast_hot (at most -20 dB) |
| lna_bias | `signoff run signoff/velqa_bias.toml` | 9,333 um2 | current of one M0 finger in a copy of the core's mirror, 30 samples a corner: 62.4 to 103.8 uA (58 to 110 uA) |
| lna_follower | `signoff run signoff/velqa_follower.toml` | 4,323 um2 (109.5 um by 39.5 um) | voltage gain into one mixer switch pair at 2.44 GHz: 0.707 worst, at slow_hot (at least 0.70) |
| lna_step | `signoff run signoff/velqa_step.toml` | 1,058 um2 (31.2 um by 33.9 um) | settling of both segment nets after a low_gain edge, the held one to the hold level: 1.73 ns worst, at slow_cold (at most 20 ns) |

The project's own measurement of the blocks (`make rules`) puts every N+ area within 1.94 um (core), 10.8 um (bias), 3.75 um (follower) and 1.80 um (gain-step switch) of a substrate tie, against the 20 um of LU.b, and finds no space beside a wide line below its rule.

A transistor two-tone run on the extracted blocks (`make record-two-tone`, runs/two_tone.txt) gives an intercept of -4.1 dBm at tt and -6.0 dBm at slow_cold, 0.23 and 0.21 dB above the model. The model's input P1dB at tt is -14.2 dBm (`make compression`). The datasheet in doc/datasheet.md gives every corner and both modes and shows how to use the model in a system simulation, and doc/design_notes.md gives the sizing, the layout, the model fit and the failures met on the way.

## Getting started

You need `signoff`, ngspice 45, OpenVAF, Magic, netgen, KLayout, tclsh, make and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and gnuplot for the datasheet plots. `signoff` is the sign-off command of the project. Its last line decides the outcome, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

Compile the model, build the drawn blocks, extract them, measure their layout rules, run the sign-off on every configuration and print the open items:

    make

Run the project's own tests and then all of the above, as CI does:

    make test

While you design, run one bench at one corner with `make sim BENCH=ac CORNER=tt` (the same as `signoff sim signoff/velqa.toml ac --corner tt`).

## Pins

| pin | use |
|---|---|
| rfin | RF input from a 50 ohm source, DC-blocked inside the core |
| outp, outn | follower outputs, each loaded by one passive-mixer switch pair |
| pd | power-down, high is off, CMOS levels |
| low_gain | gain step, high selects the low-gain mode, CMOS levels |
| iref | 50 uA reference current into the pin |
| vdd | 1.08 to 1.32 V, decoupled at the pin as the datasheet's operating conditions describe |
| vss | ground and substrate |

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: lna (top level), lna_core, lna_bias, lna_follower, lna_step, inductor |
| model/ | the Verilog-A model velqa_lna.va and its fitted cards, velqa_lna.lib (written by `make model-cards`) |
| layout/ | one Magic Tcl script a drawn block (lna_core, lna_bias, lna_follower, lna_step) with the helpers they share (common.tcl), the extraction configuration that `make extract` uses and the one with wiring resistance that `make record-rc` uses |
| benches/ | ngspice testbenches, the model bench (model.tcl) and the model fidelity bench (fidelity.tcl), the mixer fixture, the shared harness and the measurement fragments in benches/measure |
| signoff/ | the locked limits, the configurations (velqa for the whole LNA, velqa_core, velqa_bias, velqa_follower and velqa_step for the drawn blocks) and the pending list |
| tests/ | tests of the project's measurements and scripts on inputs with known answers (tests/cases), and the planted faults (tests/faults) |
| runs/ | recorded runs outside CI and their configurations |
| scripts/ | the model fit and its card writer, the model sweeps, the layout rule measurement, the RF finger merge, the noise split and the plot scripts |
| doc/ | datasheet, design notes, design review and plots |

## Recorded runs

These make targets run outside CI and write their output to runs/.

| target | what it runs |
|---|---|
| record-wake | wake-up with iref on, iref at the pd edge, iref 200 ns late, and pd asserted again 200 ns into the fast-charge pulse, at tt, slow_cold and fast_hot |
| record-pd | power-down current with the LO-high switch on and with both switch gates at vss, at fast_hot and tt |
| record-two-tone | transistor two-tone intercept on the extracted blocks at tt and slow_cold |
| record-rc | extraction of the core with wiring resistance (layout/extract_rc.toml), its path resistances in series with the merged RF devices, and nf at slow_hot and balance at tt on both netlists (runs/rc_extraction.txt) |
| record-op | operating point of M0 to M3 (current, gm/Id, drain-source and saturation voltage of M0), vcas, nbias, x0, the hold level of the switch block and the follower gain at every corner, on the extracted and the schematic core |
| crossings | every row's bench at the crossed corners of transistors, passives, supply and temperature |
| sensitivity | balance and gain at tt with one element of the balance network stepped at a time |
| noise-split | noise-factor contribution of each device group at slow_hot and 2.44 GHz |
| plots | the datasheet curves in doc/img, from the extracted core, bias, followers and switch block |
| release | `signoff run --release` of each configuration |
| compression | gain of the model against input power from -40 to 0 dBm at 2.400, 2.44 and 2.4835 GHz, with P1dB (CORNER=tt by default) |
| iip3 | two-tone intercept of the model for four tone pairs across the band at tone powers from -40 to -15 dBm |

`make model-cards` writes model/velqa_lna.lib from the model and fidelity benches of the last sign-off run in build/signoff/velqa, and `make model-plots` draws the compression and IIP3 curves from the last sweeps.

`tclsh scripts/block_picture.tcl CELL` draws the picture of a built block into doc/img (core.png, bias.png, follower.png and step.png for lna_core, lna_bias, lna_follower and lna_step).

## Open items

signoff/pending lists what is not met or not built yet, and CI prints it. Every locked row is met at every corner, the 4.5 dB stretch row of the noise figure included, and so is every row of the gain-step mode. The pending list holds:
- the project's own figures of the rc record that are still missed after three recorded attempts (the noise figure at slow_hot moves by 0.12 dB from the capacitance-only extraction to the one with wiring resistance against a budget of 0.05 dB, because the s0 and s1 paths measure 1.44 and 1.41 ohm against 0.5 ohm and g1 1.07 ohm against 1 ohm; balance at tt moves by 0.5 dB, inside its 1 dB budget);
- the parts that are not built yet: the assembly of the blocks into one macro, whose routes carry estimated loads in cells/lna.sp, and the model of the gain-step mode, which has no low_gain pin yet;
- two of the project's own rows of the model outside its fitting fixture that are still missed: the gain at -10 and -5 dBm (0.28 dB at tt against 0.2 dB) and the loss under a 0.9 GHz blocker (2.24 dB apart against 1 dB).

velqa therefore ends in SIGNOFF OPEN, and velqa_core, velqa_bias, velqa_follower and velqa_step in SIGNOFF PASS. The datasheet gives every figure of the model against the transistors.

These planted faults are in place, each a patch that the faults check applies to a copy, and each is caught:

| fault | slip | caught by |
|---|---|---|
| tests/faults/lg1_takes_lg_value.patch | Lg1 given the 8 nH of Lg | balance_margin of velqa |
| tests/faults/lg1_returned_to_vss.patch | the lower end of Lg1 on vss in place of vb1 | balance_all_corners of velqa |
| tests/faults/vbf_diode_drawn_wide.patch | the vbf diode drawn as ten fingers in the bias layout and schematic alike | iip3 of velqa, at every corner |
| tests/faults/drain_segments_stay_on.patch | the drain-side NAND of the switch block taking pdb in place of lgb, in its layout and schematic alike, so the switched fingers stay on the drain in the low-gain mode | gain_step of velqa (5.3 dB at tt) |
| tests/faults/x1_bar_on_m3_drains.patch | the source bars of the switched cascode fingers drawn as drain bars | LVS of velqa_core |
| tests/faults/nbias_unit_on_vbf.patch | one nbias mirror unit of the bias wired as a vbf unit | LVS of velqa_bias |
| tests/faults/follower_source_open.patch | the follower's source left open from its sink | LVS of velqa_follower |
| tests/faults/step_nand_gate_on_lgb.patch | the gate of the drain-side NAND's pdb column drawn on lgb | LVS of velqa_step |
