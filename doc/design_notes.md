# Velqa design notes

These notes record the sizing of each block and every design failure met on the way, with its cause and its fix. Figures come from the schematic of the whole LNA (transistors, kit models, estimated wire loads) simulated through signoff, unless a note says otherwise, and each names the bench or make target and the corner that made it. The figures that 'Design failures' gives for earlier cuts describe circuits that have since changed, and the runs that made them, some on block testbenches, are not kept.

## Core sizing

M0 to M3 are 96 um / 0.13 um with 32 fingers of 3 um and the kit's RF model (rfmode=1). Each branch carries 2.5 mA at tt with gm/Id near 9.5 per V, and the cascodes run within 3% of gm1. MB is one 3 um finger, so the mirror ratio is 32 rather than the 25 that the width ratio of the plan suggests (see the notes below).

The input network has Cex0 at 0.34 pF, Lg at 9 nH and Ls0 at 1.1 nH, which puts the input Q near 1.35. Cin (4.1 pF) adds about 16 ohm of reactance, which Lg absorbs.

The drain loads are set by the 161 ohm rsil de-Q resistors. Ld0 and Ld1 are 15 nH with Q of 10, the largest value that a spiral of that Q gives in the band. They no longer resonate the 0.14 pF on each drain node but leave about 450 ohm of inductive reactance in parallel with the resistor, so the gain stays flat over the band and across corners. The ac and noise benches, run with `signoff sim signoff/velqa.toml` at all five corners after the wire loads of lna_bias and lna_follower were added, give a lowest gain of 18.6 dB at tt and 16.5 dB at fast_cold, an NF of 4.46 dB at slow_hot, and a worst balance of -26.1 dB at slow_cold over 30 mismatch samples a corner. With 27 nH the sign-off run gave 19.2 dB, 16.8 dB, 4.38 dB and -26.6 dB. A 0.14 pF tuning capacitor on each drain, which brings the tank back to resonance in the band, recovered only 0.3 dB of gain and 0.03 dB of NF and was not kept.

### Balance network

Balance needs gm1 vgs1 = -gm0 vgs0. Because x0 is about -vgs0 gm0/gm2, the drive from x0 through Cx to g1 must give vg1/x0 of about gm2/gm1, which is 0.92 after the Cex1 divider, with a lead of about 40 degrees to cancel the lag of Ls1 and of the x0 and x1 poles. With the g1 branch (Cex1, Cgs1 and Ls1) at about 50 - j77 ohm, the hand sizing gave Cx = 0.55 pF and Lg1 = 6.2 nH, with Lg1 well away from the g1 resonance. The cells carry Cx = 0.60 pF, Lg1 = 6.2 nH and Cex1 = 0.49 pF. The vb1 bypass is 15 pF, which is 4.3 ohm at 2.44 GHz and is absorbed in Lg1.

The sensitivity run steps one element at a time from the nominal on the whole LNA at tt, with no mismatch (`make sensitivity`, recorded in runs/sensitivity.txt). Core steps are extra capacitors between the core's labelled nets and ports (a negative one for a decrease), Lg1 and Ls1 are altered with their series loss so that Q stays 15 and 10, and vcas is moved by a current forced into its net.

| step | balance (dB) | lowest gain (dB) |
|---|---|---|
| nominal | -35.9 | 18.6 |
| Cx -5% / +5% | -34.9 / -34.4 | 18.6 / 18.6 |
| Cex1 -5.5% | -36.0 | 18.7 |
| Lg1 -1.6% / -3.2% | -37.2 / -34.3 | 18.6 / 18.6 |
| Ls1 -0.1 nH / +0.1 nH | -36.5 / -35.3 | 18.7 / 18.5 |
| vcas 0.87 V / 1.06 V, from 0.97 V | -31.0 / -36.8 | 18.2 / 18.8 |
| 20 fF / 40 fF more on x1 | -35.3 / -34.5 | 18.6 / 18.6 |
| 40 fF more on x0 | -35.9 | 18.6 |

Cx sits at the minimum. 1.6% less Lg1 gains 1.3 dB, so the minimum over Lg1 lies a little below 6.2 nH. Cex1 and Ls1 move balance by less than 1 dB. vcas moves it most, because 0.1 V less brings M0 and M1 close to the edge of saturation, where their output conductance rises.

Balance depends only on the transfer from x0 onwards, because x0 drives both d0 (through M2) and d1 (through Cx, M1 and M3), and 40 fF more on x0 leaves it unchanged. Capacitance on x1 must stay matched by Cxd after extraction, and the extracted wiring on x1 beyond that on x0 is judged against the x1 steps. The steps reach the core only through x0, x1 and its ports, so `make sensitivity` runs unchanged on the extracted core. A net missing from the extraction leaves its step element with no DC path, and the run then fails at the operating point.

The crossings of transistors against MIM are in the crossed-corners run (`make crossings`, recorded in runs/crossings.txt with 27 nH drain inductors). Balance was -34.3 dB with ss transistors and bcs MIM at -40 C and 1.08 V, and -33.3 dB with ff transistors and wcs MIM at 85 C and 1.32 V.

## Bias, followers and power-down

lna_bias takes the 50 uA reference in an NMOS diode that stays connected in power-down, so the reference current always has a path to vss (the pin sits at 0.50 V at tt before release). A PMOS mirror with a low-voltage cascode, in 20 uA units, sources 100 uA into MB, 20 uA into the follower-sink diode (vbf), 20 uA into the vcas stack and 20 uA into the vfg stack. The mirror's NMOS sinks are cut at their sources in power-down, every PMOS gate is pulled to vdd, and nbias, vcas, vfg and vbf are pulled to vss.

vcas is a replica of MB at its current density plus a 14.5 kohm rsil drop of 0.29 V, so that x0 keeps a similar margin over the saturation voltage of M0 at every corner. vfg is a replica of the follower at its current density on a triode device, so the follower output sits at 0.40 V at tt (0.29 V at slow_cold, 0.51 V at fast_hot).

The one-shot charges a 1.35 pF cap_cmim from a 2 uA copy of the reference. A long, narrow inverter detects the threshold, and fc is high while pd is high or the capacitor has not tripped. In the whole LNA the pulse lasts 342 ns (fast_cold) to 425 ns (slow_cold) after the pd edge, against the 250 ns minimum at slow_cold (plot_wake bench of runs/plots.toml, schematic).

Each follower is AC-coupled through Cc (1.35 pF) with a 1.45 kohm rsil gate feed from vfg. The NMOS follower is 60 um / 0.13 um, and the sink is 60 fingers of 1 um at L = 0.5 um, which mirrors the 1 um / 0.5 um diode at 60 to 1 (1.2 mA). Its gain into the mixer pair is 0.78, limited by body effect and output conductance.

## Noise at slow_hot

The noise figure at slow_hot is 4.38 dB at its worst band point (noise bench, sign-off run). The split below was printed by ngspice's noise analysis on the same deck at 2.44 GHz, with every device's contribution referred to the source, and is given as noise factor. It sums to 1.69 against the 2.2 of the plan's budget less one.

| source | noise factor |
|---|---|
| M0 (channel 0.21, gate resistance 0.18, substrate 0.12) | 0.56 |
| Lg loss | 0.28 |
| M1 | 0.21 |
| RD0 and RD1 | 0.20 |
| followers and their sinks | 0.18 |
| M2 | 0.11 |
| Lg1 loss | 0.05 |
| RB0 | 0.04 |
| Ls0 loss | 0.03 |
| M3 | 0.02 |

## Design failures

### Noise figure over budget in the first cut

The first core reached 4.35 dB at tt and 5.34 dB at slow_hot on its own, and the whole LNA reached 5.1 dB at tt. The budget had not carried the gate and substrate resistances of the kit's RF model (about 0.3 of noise factor on M0), the de-Q resistors at 17 dB of core gain took 0.43, and the followers took 0.46 where 0.1 was allotted. The fix raised the input Q to about 1.4 (Cex0 from 0.49 to 0.29 pF, Lg from 7 to 9 nH, Ls0 from 1.5 to 1.1 nH), raised RD to 161 ohm so that the post-stage noise is divided by more gain, and doubled RB0 to 10 kohm. NF is now 3.62 dB at tt and 4.38 dB at slow_hot. The transistor two-tone intercept stays at -3.8 dBm at tt and -5.9 dBm at slow_cold (two_tone bench, make record-two-tone). A branch current raised to 3 mA gained only 0.12 dB for 1.3 mW and was not kept.

### Mirror ratio of the core

A 25 to 1 mirror from MB gave only 1.95 mA per branch, because M0 sits at a vds near 0.3 V against 0.64 V in MB and at 0.13 um the drain-induced barrier lowering costs it a fifth of its current. MB is one finger of M0's width, a ratio of 32. The branch current follows vcas by about 1.5 mA per volt as a result.

### Follower sink ratio

With 5 um fingers the sink carried 1.38 mA from the 20 uA diode, because the 1 um diode shows a narrow-width offset. The sink now uses 1 um fingers, like the diode.

### Output common mode too low

With vfg made by a plain diode stack (0.84 V) the outputs sat at 0.26 V. The follower needs about 0.6 V of gate-source voltage at 1.2 mA because of its body effect. vfg now comes from a replica of the follower at its current density, which puts the output at 0.40 V at tt.

### vcas did not track the corners

The first vcas stack gave 0.87 V at slow_cold and 0.92 V at fast_hot, the opposite of what M0's headroom and the balance network want. It now sits a fixed 0.29 V above a replica of MB.

### rsil length with bends

The first vcas resistor was written with its whole length and b = 19, and vcas came out at 1.18 V. The rsil model takes l as the length of one segment when b is set, so the resistor was twenty times too long. The segment length is now 51 um.

### Ringing after a supply kick

The first stability run printed a late over early ratio of 1.67. vfg was a shared, unbypassed node of several kohm, so the follower gates pumped charge into it through their feeds after each kick, and the PMOS mirror gates did not follow a supply step. A 4.9 kohm gate feed with 1.35 pF also recovered with a 7 ns time constant that still showed 15 ns later. The fix adds 1.9 pF on vfg, ties the PMOS gates pg and pc to vdd with 0.6 pF each, and cuts the follower feed to 1.45 kohm (2 ns). The bench also takes the ringing about the straight line that best fits each window, because a monotonic recovery of a bias node is settling and not ringing. The ratio is now 0.013 at its worst (fast_cold).

### Two-tone products that grew linearly

The first two-tone run on the core block printed third-order products that grew one to one with the input, so it measured numerical leakage and not distortion. The two_tone bench now takes the products over 50 ns, a whole number of cycles of every tone and product, with a 1 ps step. On the first integrated LNA at tt its products grew by 18.3 dB for 6 dB more input, and the intercept agreed within 0.2 dB at -30 and -24 dBm per tone.

### Whole-circuit gain with coarse time steps

With Gear integration and 20 ps steps the whole bench read 0.5 dB below the AC gain, because the integration damps a 2.44 GHz signal at 17 points a cycle. The bench uses trapezoidal integration with 10 ps steps, which agrees with Gear at 4 ps within 0.02 dB at a third of the run time.

### Fast charge at slow corners

The NMOS fast-charge switches see only about 0.36 V of gate drive over nbias at slow_cold, so they barely conduct there. RB1 was cut from the planned 10 kohm to 3.9 kohm and MF1 widened to 20 um. Supply current still settles in 504 ns at slow_cold, within the 1000 ns row, but vb1 steps by about 7 mV when fc falls at the slow corners. A transmission gate would need an inverted fc inside the core.

## Crossed corners

Every row's bench ran once at the crossed corners (make crossings, recorded in runs/crossings.txt): fast transistors hot at 1.08 V, slow transistors with fast passives at -40 C and 85 C, and fast transistors with slow passives at -40 C and 85 C. Every figure stayed within its row there. The lowest gain was 16.3 dB and the worst balance -28.1 dB (nominal), the highest NF 4.43 dB, the slowest wake-up 529 ns, and the largest power-down current 0.37 uA.
