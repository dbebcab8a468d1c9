# Velqa design notes

These notes record the sizing of each block and every design failure met on the way, with its cause and its fix. Figures come from the whole LNA simulated through signoff with lna_core, lna_bias and lna_follower taken from their extracted layouts and the inductors as lumped models, unless a note says otherwise. Figures of earlier sign-off runs, with the bias and followers still schematic, say so. Each names the bench or make target and the corner that made it. Figures called schematic come from runs of the same benches before the core was drawn. The failures of earlier cuts are described without figures, because the runs that showed them are not kept.

## Core sizing

M0 and M1 are 96 um / 0.13 um with 32 fingers of 3 um and the kit's RF model (rfmode=1). Each cascode is three RF instances of the same fingers, 6 kept, 26 switched into the drain and 26 switched into the dump load, with 32 conducting in either mode (see 'Gain-step mode'). At tt M0 carries 2.59 mA at a gm/Id of 9.3 per V, and gm2 lies within 1.5% of gm1 (`make record-op`, runs/op_point.txt). MB is one 3 um finger, drawn between two dummy fingers in a row like the RF rows, so the mirror ratio is 32 rather than the 25 that the width ratio of the plan suggests (see the notes below). M0 sits at a drain-source voltage of 0.32 V at tt against a saturation voltage of 0.21 V, and at 0.25 V against 0.18 V at slow_cold, its tightest corner.

The input network has Cex0 at 0.29 pF, Lg at 8 nH and Ls0 at 1.1 nH, which puts the input Q near 1.3. Cin (4.1 pF) adds about 16 ohm of reactance, which Lg absorbs. Lg was 9 nH on the schematic and was retuned for the 50 fF of wiring that the drawn core puts on g0 (see 'Noise figure after extraction').

Every capacitor above the 5,625 um2 that one MIM device may hold (MIM.g) is split into equal devices in the schematic and the layout alike: Cvb1 is four devices of 50 um by 50 um and Cdec two of 58 um by 58 um.

The drain loads are set by the 212 ohm rsil de-Q resistors (59.5 um of 0.5 um rsil, raised from 161 ohm for the noise figure, see 'Stretch noise figure'). Ld0 and Ld1 are 15 nH with Q of 10, the largest value that a spiral of that Q gives in the band. They no longer resonate the 0.14 pF on each drain node but leave about 450 ohm of inductive reactance in parallel with the resistor, so the gain stays flat over the band and across corners. On the schematic core at 15 nH (commit 71266d7, the last before the core was drawn, run with the rshunt option of the present configurations) the ac and noise benches at all five corners give a lowest gain of 18.6 dB at tt and 16.5 dB at fast_cold, an NF of 4.46 dB at slow_hot, and a worst balance of -26.1 dB at slow_cold over 30 mismatch samples a corner. With 27 nH the sign-off run of commit 7a50927 gave 19.2 dB, 16.8 dB, 4.38 dB and -26.6 dB. A 0.14 pF tuning capacitor on each drain (cap_cmim of 9.5 um square), which brings the tank back to resonance in the band, recovered only 0.3 dB of gain and 0.03 dB of NF at 15 nH and was not kept. On the segmented extracted core, with the 212 ohm loads and the 240 um followers, the lowest gain is 21.2 dB at tt and 18.9 dB at fast_cold (ac bench of the sign-off run).

### Balance network

Balance needs gm1 vgs1 = -gm0 vgs0. Because x0 is about -vgs0 gm0/gm2, the drive from x0 through Cx to g1 must give vg1/x0 of about gm2/gm1, which is 0.92 after the Cex1 divider, with a lead of about 40 degrees to cancel the lag of Ls1 and of the x0 and x1 poles. With the g1 branch (Cex1, Cgs1 and Ls1) at about 50 - j77 ohm, the hand sizing gave Cx = 0.55 pF and Lg1 = 6.2 nH, with Lg1 well away from the g1 resonance. The cells carry Cx = 0.60 pF and Cex1 = 0.49 pF. Lg1 was 6.2 nH on the schematic, 5.9 nH on the first extracted core (see 'Balance after extraction') and is 5.5 nH on the segmented core, set for both gain modes (see 'Gain-step mode'). The vb1 bypass is 15 pF, which is 4.3 ohm at 2.44 GHz and is absorbed in Lg1.

The sensitivity run steps one element at a time from the nominal on the whole LNA at tt in the high-gain mode, with no mismatch and the extracted blocks (`make sensitivity`, recorded in runs/sensitivity.txt). Core steps are extra capacitors between the core's labelled nets and ports (a negative one for a decrease), Lg1 and Ls1 are altered with their series loss so that Q stays 15 and 10, and vcas is moved by a current forced into its net.

| step | balance (dB) | lowest gain (dB) |
|---|---|---|
| nominal | -35.8 | 21.2 |
| Cx -5% / +5% | -35.5 / -33.1 | 21.1 / 21.2 |
| Cex1 -5.5% | -32.1 | 21.2 |
| Lg1 -1.6% / -3.2% | -33.9 / -32.2 | 21.2 / 21.2 |
| Ls1 -0.1 nH / +0.1 nH | -35.3 / -35.7 | 21.3 / 21.0 |
| vcas 0.87 V / 1.07 V, from 0.97 V | -34.4 / -33.1 | 20.8 / 21.4 |
| 20 fF / 40 fF more on x1 | -34.8 / -33.9 | 21.1 / 21.1 |
| 40 fF more on x0 | -35.8 | 21.1 |

Cx, Lg1 and Ls1 sit near the minimum at tt. Lg1 is set for the worst corners of both modes rather than for tt, so a step of Lg1 either way costs balance here, 1.9 dB for 1.6% and 3.6 dB for 3.2%. A 5.5% step of Cex1 costs 3.7 dB, the most of any passive step.

Balance depends only on the transfer from x0 onwards, because x0 drives both d0 (through the cascodes) and d1 (through Cx, M1 and its cascodes), and 40 fF more on x0 leaves it unchanged. The segmented extraction puts 100.6 fF on x0 and 103.6 fF on x1, so x1 carries 3.0 fF more than x0, against the 20 fF step on x1 that costs 1.0 dB at tt. The steps reach the core only through x0, x1 and its ports, so the run needs no change between schematic and extraction. A net missing from the extraction leaves its step element with no DC path, and the run then fails at the operating point.

The crossings of transistors against MIM are in the crossed-corners run on the segmented core (`make crossings`, runs/crossings.txt). Balance is -33.1 dB with ss transistors and bcs MIM at -40 C and 1.08 V, and -31.1 dB with ff transistors and wcs MIM at 85 C and 1.32 V, before mismatch. Every row's bench passes at all five crossed corners (gain 18.3 dB, NF 4.21 dB and S11 -13.7 dB at their worst).

## Gain-step mode

low_gain selects a gain about 13 dB lower, so that a strong signal does not overdrive the mixer and the baseband after the LNA. Each cascode is three RF instances on x0 (x1): XM2 (six fingers of 3 um, gate on vcas) always conducts into d0, XM2s (26 fingers, gate on seg_drain) conducts into d0 in the high-gain mode, and XM2d (26 fingers, gate on seg_dump) conducts into dump0 in the low-gain mode. x0 therefore sees 32 conducting fingers in either mode, and the input match, the noise figure and the M1 drive change little between modes. The two segment nets are each one net, shared by both branches and joined on the axis inside the core as vcas is, so the signal that the two branches put on a segment gate cancels at the joint. lna_step sits below the core at that joint.

Each dump node returns to the decoupled vdd through Rdump0 (Rdump1), 150 ohm of rsil on its own metal to the decoupling plate. A resistive dump keeps the cascode's drain much as in the high-gain mode, which an AC ground at the dump would not. The value sets the gain step, because the six kept fingers sit at a higher drain voltage in the low-gain mode and take more than 6/32 of the branch current. On the schematic core with ideal wiring (ac bench, no mismatch) the step at its lowest corner was:

| dump load | lowest step | corner | low-gain balance, worst corner |
|---|---|---|---|
| 212 ohm (l = 59.5 um, as RD0) | 11.8 dB | slow_hot | -24.8 dB |
| 150 ohm (l = 42 um) | 13.0 dB | slow_hot | -24.3 dB |
| 100 ohm (l = 28 um) | 13.8 dB | slow_hot | -23.6 dB |

150 ohm leaves the step a margin of 1 dB over the 12 dB row, and on the extracted core the dump load between 100 and 285 ohm moves the low-gain balance at slow_cold by less than 0.4 dB.

lna_step buffers low_gain and pd, and two NAND gates select the groups: seg_drain is released only in the high-gain mode and seg_dump only in the low-gain mode, both only while powered. A released net is passed to vcas through a PMOS of 20 um, whose nwell is tied to vcas so that it has no body effect; an NMOS would have about 0.13 V of drive over vcas at slow_cold. A held net is pulled by an NMOS of 4 um to hold, a level made by XMhold_ref, a 1 um follower from vcas at about the cascodes' current density, with 15 kohm of rppd and 1.35 pF to vss. hold sits near x0 at every corner (`make record-op`, runs/op_point.txt), so a held group is just off rather than 0.3 V below its source (see 'Time step stalls of the RF model at -40 C'). In power-down vcas is at vss, so hold and every segment gate fall to vss. Switching a net from hold to vcas draws its gate charge from Cvcas, a dip of 40 to 50 mV that recovers through the bias block.

Lg1 sets the drive of M1 in both modes, and the two modes want different values at the slow and the fast corners. The sweep below ran the ac bench on the extracted core, bias and followers with the schematic switch block, with no mismatch, at each value (worst corner of each mode). Lower values trade the fast corners against the slow ones in the high-gain mode, and higher values the slow corners in the low-gain mode.

| Lg1 | high-gain balance | low-gain balance |
|---|---|---|
| 5.1 nH | -23.3 dB (fast_hot) | -22.7 dB (fast_hot) |
| 5.3 nH | -25.7 dB (fast_hot) | -24.9 dB (slow_cold) |
| 5.5 nH | -28.5 dB (fast_hot) | -23.2 dB (slow_cold) |

At 5.5 nH the high-gain balance holds 4.5 dB of margin over the -24 dB of balance_margin and the low-gain balance 3.2 dB over its -20 dB row, before mismatch.

The sign-off run (`make signoff`) gives, on the extracted core, bias, followers and switch block:

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| high-gain gain, lowest in band (dB) | 21.15 | 20.53 | 21.83 | 20.62 | 18.91 |
| low-gain gain, lowest in band (dB) | 7.92 | 6.98 | 9.05 | 7.45 | 5.12 |
| gain step, lowest in band (dB) | 13.23 | 13.55 | 12.78 | 13.14 | 13.78 |
| S11 in the low-gain mode (dB) | -17.9 | -17.8 | -19.1 | -14.2 | -14.7 |
| low-gain balance, worst of 30 samples (dB) | -27.5 | -22.4 | -23.1 | -28.8 | -28.5 |
| high-gain balance, worst of 30 samples (dB) | -33.3 | -28.5 | -30.0 | -27.7 | -29.1 |
| gain within 1 dB after a low_gain edge (ns) | 2.0 | 14.4 | 2.3 | 1.9 | 2.7 |
| output common mode within 10 mV after a low_gain edge (ns) | 44.4 | 17.7 | 43.1 | 64.0 | 21.8 |
| supply power, high-gain / low-gain mode (mW) | 9.297 / 9.260 | 7.388 / 7.366 | 7.680 / 7.630 | 11.217 / 11.166 | 10.717 / 10.693 |
| power-down current with low_gain high (uA) | 0.022 | 0.0004 | 0.026 | 0.67 | 0.017 |

The gain settles within a few nanoseconds of the edge, once the released group conducts. The output common mode takes longer, because the DC level of d0 and d1 moves by the drop of RD0 and RD1 when the switched fingers leave the drain, and the step couples through Cc onto the follower gates and into vfg. The low-gain mode draws 0.4 to 0.7% less power, because x0 sits a little lower with the dump fingers at their drain voltage. The input-referred compression is set by M0 and its cascode node, which carry the same current in both modes, so it does not improve in the low-gain mode: only the output swing for a given input is 13 dB smaller.

## Drawn core

layout/lna_core.tcl draws the core in Magic from the kit's generators and builds it into build/layout (`make layout`). It is 199 um by 217.6 um, 43,302 um2 (lna_core.area_um2 from the LVS check of `signoff run signoff/velqa_core.toml`), and the MIM capacitors take most of it.

The RF devices sit in three rows about the vertical axis. On the left M0 is at the bottom, the main row above it holds XM2s (26 fingers, inner part) and XM2 (6 fingers, outer end) in one ring column each, and the dump row XM2d above the 26-finger part, so every drain bar carries one net. M1, XM3s, XM3 and XM3d on the right are their mirror image, and MB is on the axis. vcas, seg_drain and seg_dump each run on TopMetal1 arms over their rows to a pad on the axis, which is the joint of the two sides, and from there down a TopMetal2 trunk to a port on the south edge, where nbias and fc leave too. Everything outward of the axis sits 4.5 um further out than in the core before the segmentation, so the three trunks fit between Cx and Cxd. The dump bars leave at both ends to a return that runs to Rdump0 (Rdump1) beside RD0 (RD1), and the top of each dump resistor ties straight into its decoupling plate. Cx and Cxd are mirror images in the same plate orientation, each reached from its cascode node by a short link on the inner side of its branch, so x0 and x1 carry the same wiring. Cex0 and Cex1, MF0 and MF1, RD0 and RD1, and RB0 and RB1 sit in mirrored places. Cdeca and Cdecb sit under the vdd bus at the top, and Cin, Cvb1a to Cvb1d and Cvcas in two bands below the RF devices. Every MOS has a ptap guard ring, and each 3 um gate finger is contacted at both ends. The drain and source vias cover only the half of each stripe that meets its bar, which lowers the capacitance between the stripes. Every port is at the core's edge, and x0, x1 and g0 are labelled for the benches. 'Layout repairs' below gives the wiring of the branch currents and the RF gates.

MB is the middle finger of a row of three 3 um fingers at the pitch of the RF rows, in the orientation of M0, so it has poly at the finger pitch on both sides as an interior finger of M0 has. The outer fingers are dummies with drain and source shorted (XMBD0 on vss, XMBD1 on nbias). Their gates share MB's contact bar, because the generator's gate pads sit closer than the Metal1 space, so both gates are on nbias. LVS keeps a shorted device whose gate is on another net, so both dummies are in the schematic.

RB1 is drawn as ten straight rsil segments in series and RB0 as two straight rppd segments, because Magic extracts the generator's snake resistor as one device with both ends on one net. Each segment adds its own end resistance, so the drawn RB1 is 3,949 ohm against 3,876 ohm for the schematic's bent device. Magic writes no EXTBlock (111/0) over an rppd, and without it the kit's LVS sees no resistor, so `make layout` adds the mark to the GDS with scripts/resistor_marks.tcl (tests in tests/resistor_marks.tcl). It converts the file to GDS2 text with KLayout's strm2gdstxt, puts a box 0.18 um beyond the poly of each rppd cell, as Magic draws it for rsil, and converts it back with strm2gds.

### Extraction and the RF fingers

Magic extracts each finger of a multi-finger transistor as its own device, and signoff carries rfmode=1 over to each. The kit's RF model computes the gate resistance of an instance as a whole (its RGO term of 40 ohm belongs to the instance), so 32 single-finger instances in parallel show far less gate resistance than one instance of 32 fingers. On that netlist the noise figure at slow_hot read 3.88 dB, and the noise split gave M0's gate resistance as 0.012 of noise factor against 0.18 on the schematic. `make extract` therefore runs Magic's extraction and then scripts/merge_fingers.tcl, which writes each group of fingers back as the schematic's device (its name, terminal order, total width and ng=32, with rfmode=1). The junction areas and perimeters of the fingers are summed onto the drain and source by net, because the generator puts drains at both ends of the row where the kit's formulas for even ng put sources. Both configurations simulate this netlist through their extracted key, and signoff's pex check holds it against Magic's capacitance.

The table sums every capacitance that the merged netlist of `make extract` puts on each net, on the segmented core (943.8 fF of wiring in all, lna_core.wiring_fF of the pex check) and on the repaired core before the segmentation.

| net | segmented core (fF) | repaired core (fF) | schematic estimate (fF) |
|---|---|---|---|
| x0 | 100.6 | 66.3 | 8 |
| x1 | 103.6 | 68.9 | 8 |
| g0 | 68.1 | 65.6 | 8 |
| g1 | 70.4 | 64.8 | 5 |
| s0 | 51.9 | 50.7 | |
| s1 | 60.6 | 59.6 | |
| d0 | 56.9 | 42.7 | |
| d1 | 57.4 | 43.5 | |
| dump0, dump1 | 41.3 each | | |
| seg_drain, seg_dump, vcas | 104.1, 99.4, 104.0 | | |

Of the 34 fF that x0 gained, 17.6 fF is the dump row's own stripes to dump0, and the rest the coupling to the three gate nets (15.5 fF against 5.2 fF to vcas alone) and the longer links. x1 still carries 3.0 fF more than x0.

On the repaired core about 43 fF of x0 and of x1 was coupling to the source and drain of the same branch (21.5 fF to s0 and 21.2 fF to d0 on x0), mostly between the stripes inside the transistors and between the doubled bars, which the estimates left out. Of the 65.6 fF on g0 there, 27.4 fF was to vss and 15.3 fF to s0, from the 32-finger device, the gate straps and the plate fringes.

### Layout repairs

An extraction with wiring resistance found about 5 ohm from the g0 node to the gates of M0, 1.7 ohm on each source and 27 to 37 ohm on vcas, and with them the noise figure at slow_hot sat 0.18 dB above the capacitance-only sign-off. The core is now wired so that the sign-off's figures stand for the drawing.

Each gate rail of M0 and M1 climbs from Metal2 to Metal5 through rows of Via2, Via3 and Via4 along the fingers, and a TopVia1 row takes it to a TopMetal1 plate over the row, which joins the top plate of Cex0 (Cex1). The rows stand 0.6 um outward of the rails, over the guard ring, because rows beside the drain and source bars added about 7 fF from g0 to x0 and cost 0.1 dB of noise figure. The cascodes are fed only from their upper rails, whose Metal5 rows join the lower rails at both ends. vcas runs on TopMetal2 from its pin along the top of the rows to the axis, down to a bus over both cascode rows and through TopVia2 rows to a TopMetal1 plate on each, so M2 and M3 see the same path from the pin and from Cvcas.

Every drain and source bar that carries a branch is doubled on Metal4 with a Via3 row and leaves at both ends. The x0 (x1) bars meet in the link to Cx (Cxd) on the inner side and in a Metal4 link on the outer side. The s0 (s1) bar drops to Cex0 (Cex1) on the outer side and, on the inner side, down to a TopMetal1 return under the row that joins the outer drop. The d0 (d1) bar leaves on the outer side towards RD0 (RD1) and on the inner side up to a Metal4 return above the row. Every path that carries a branch current or an RF signal has at least four cuts a via level, and so have the bias ties of RB0, RB1, MB, MF1 and the vb1 stacks, where a single cut that opens would leave a gate without its bias.

`make record-rc` extracts the core with parasitics = "rc" through `signoff extract` and keeps the merged capacitance-only netlist of `make extract`, adding in series with the drain, gate and source of each merged RF device the path resistance of that net in the rc extraction (scripts/path_resistance.tcl, tests in tests/path_resistance.tcl). The path resistance is the mean finger-node voltage with 1 A shared equally by the fingers and the net's label grounded, which is power-equivalent and gives R/3 for a uniform line. The RF model's own gate resistance stays on the merged devices. The record then runs nf at slow_hot and balance at tt, with no mismatch samples, on both netlists (runs/rc_extraction.txt).

The record of the segmented core (`make record-rc`, runs/rc_extraction.txt) gives these paths, each from its port label. vcas, seg_drain and seg_dump are measured from their ports on the south edge, about 0.45 ohm of TopMetal2 trunk below the joint on the axis where the two sides meet. With the labels moved onto the joint pads in a scratch copy of the drawing, the same solve gave 2.84 and 2.83 ohm for vcas, 1.64 ohm for seg_drain on both sides and 1.70 and 1.72 ohm for seg_dump, which still count part of the TopVia2 under the pad. The six kept fingers have two gate pads each of 15 ohm of contact and 9 ohm of Via1 in Magic's model, 2.0 ohm for the six in parallel, which sets a floor under the vcas figure.

| path | budget | from the port | from the joint |
|---|---|---|---|
| g0 to the gates of M0 | at most 1 ohm | 0.90 ohm | |
| g1 to the gates of M1 | at most 1 ohm | 1.07 ohm, missed | |
| s0 to the sources of M0 | at most 0.5 ohm | 1.44 ohm, missed | |
| s1 to the sources of M1 | at most 0.5 ohm | 1.41 ohm, missed | |
| vcas to the gates of XM2 and XM3 | at most 3 ohm from the joint, equal within 10% | 3.29 and 3.28 ohm | 2.84 and 2.83 ohm |
| seg_drain to the gates of XM2s and XM3s | as vcas | 2.04 and 2.04 ohm | 1.64 and 1.64 ohm |
| seg_dump to the gates of XM2d and XM3d | as vcas | 2.13 and 2.15 ohm | 1.70 and 1.72 ohm |
| x0 to M0 drains, XM2s and XM2d sources | | 0.95, 1.10 and 1.34 ohm | |
| d0 to the drains of XM2s, dump0 to those of XM2d | | 2.60 and 1.34 ohm | |

| figure | capacitance only | with wiring resistance | difference | budget |
|---|---|---|---|---|
| nf at slow_hot | 4.24 dB | 4.36 dB | 0.12 dB | at most 0.05 dB, missed |
| balance at tt | -35.8 dB | -35.3 dB | 0.5 dB | at most 1 dB |

On the core before the segmentation the same record gave 4.23 and 4.34 dB, and -38.9 and -37.7 dB.

A hand estimate of the s0 path from the drawn geometry uses the sheet and cut resistances of Magic's extraction style: 110 mohm a square on Metal1, 88 on Metal2 to Metal5 and 18 on TopMetal1, 17 ohm a diffusion contact, 9 ohm a cut of Via1 to Via4 and 2.2 ohm a TopVia1 cut. The cut counts were taken from the flattened core that `make layout` writes.

| part | geometry | estimate |
|---|---|---|
| each of the 16 source stripes of M0 | 8 diffusion contacts, 3 Via1 and 2 Via2 cuts in series | 2.1 + 3.0 + 4.5 = 9.6 ohm, 0.60 ohm for the 16 in parallel |
| source bar along the row | 16.3 um by 1.165 um on Metal3 and on Metal4, fed evenly by the stripes and out at both ends | 0.05 ohm with both metals, 0.10 ohm on Metal3 alone |
| drops and exits at both ends | Via3 rows and stacks of at least four cuts a level | about 0.05 ohm |
| route from the pin | about 32 um of Metal5, 9.5 um wide, under TopMetal1 3 um wide | 0.12 ohm with both metals, 0.30 ohm on Metal5 alone |
| whole path | | 0.82 ohm with every doubled metal counted, 1.05 ohm on single metal |

The estimate on single metal comes within 0.4 ohm of Magic's 1.44 ohm, which also counts the spreading in the stripes' own Metal1 and Metal2. Even with every doubled metal counted the path misses the 0.5 ohm budget, because the contacts and vias of the source stripes alone take 0.6 ohm, so the miss stands in signoff/pending whichever figure is taken.

Setting single groups of series resistors to zero on the rc netlist shows that the sources carry almost all of the difference (0.10 dB of 0.13 dB on the first repaired core, against 0.016 dB for x0 and x1 and 0.013 dB for the gates). About 0.33 ohm of each source path is the route from the pin to Cex0. In the solved network each of the 16 source stripes hangs on at least 9.8 ohm of diffusion contacts, Via1 and Via2 (Magic gives a diffusion contact 17 ohm and a via cut 9 ohm), about 0.6 ohm in all.

Magic's resistance extraction gives no credit for a second metal laid over a first and joined by cut rows. A TopMetal1 strip over the s0 route, joined by 120 TopVia1 cuts, left the s0 figure unchanged to four digits, and with the Metal5 under it removed the path rose. The figures above are therefore upper bounds wherever a bar or route is doubled.

Three attempts were recorded on the source and difference budgets, each with `make record-rc`:

| attempt | s0 path | nf difference at slow_hot |
|---|---|---|
| gate rows and plates, bars doubled and out at both ends, vcas from the axis | 1.61 ohm | 0.14 dB |
| Via1 over the whole source stripe and one more Via2 row on each (dropped: the stripe capacitance cost as much noise figure as the resistance saved) | 1.44 ohm | 0.13 dB |
| s0 and s1 routes widened from 6 um to 9.5 um, with the noise changes below | 1.44 ohm | 0.11 dB |

The misses stand in signoff/pending.

The branch current is 2.84 mA at fast_hot (`make record-op`, runs/op_point.txt), and a dump bar carries up to 26/32 of it (2.31 mA) in the low-gain mode. The kit's current-density table is in its process specification, which no tool here reads as text, so 1 mA per um of width stands in as the usual figure for thin aluminium at 125 C. Every bar below carries at most half its current, because it leaves at both ends, except the routes to RD0 and Rdump0 and their pads, which carry the whole branch or dump current. The widths are those of the layout script.

| metal carrying a branch or dump current | width | current at fast_hot | density |
|---|---|---|---|
| drain and source bars of M0, M1 and the main rows, Metal3 and Metal4 | 2 x 1.165 um | 1.42 mA | 0.61 mA per um |
| x0 and dump bars of the dump rows, Metal3 and Metal4 | 2 x 1.165 um | 1.15 mA | 0.50 mA per um |
| inner x0 link, Metal3 and Metal4 | 2 x 1.5 um | 1.42 mA | 0.47 mA per um |
| outer x0 link, Metal4, and its Metal5 jumper over d0 | 1.48 um | 1.42 and 1.15 mA | 0.96 and 0.78 mA per um |
| inner d0 column, Metal3 and Metal4 | 2 x 1.0 um | 1.42 mA | 0.71 mA per um |
| d0 return, Metal3 and Metal4 | 2 x 1.49 um | 1.42 mA | 0.48 mA per um |
| d0 route to RD0, Metal3 and Metal4 | 2 x 2 um | 2.84 mA | 0.71 mA per um |
| RD0 pad, Metal3 | 3 um | 2.84 mA | 0.95 mA per um |
| inner and outer dump columns, Metal3 and Metal4 | 2 x 1.0 and 2 x 1.5 um | 1.15 mA | 0.58 and 0.38 mA per um |
| dump return to Rdump0, Metal3 and Metal4 | 2 x 2.4 um | 2.31 mA | 0.48 mA per um |
| Rdump0 pad, Metal3, and its TopMetal1 tab to Cdeca | 3.0 and 3.2 um | 2.31 mA | 0.77 and 0.72 mA per um |
| RD0 feed and vdd bus, TopMetal2 | 4.2 and 4.0 um | 2.84 mA | 0.68 and 0.71 mA per um |

The d1 side is the mirror image. The vdd bus reaches the decoupling plates only through a stub below the pin, so the dump current, which enters the plates from Rdump0 and Rdump1, shares no metal with RD0 and RD1 but the pin.

### Layout rules measured by the project

scripts/layout_rules.tcl reads the flattened core that the layout script writes as CIF and measures two of the kit's rules (`make rules`, run in CI before the sign-off). On the present core every N+ area lies within 1.94 um of a substrate tie (LU.b allows 20 um). The smallest space beside a wide line is 0.30 um on Metal1 (0.22 um needed), 0.24 um on Metal2 to Metal5 (0.24 um, met exactly), and 2.4 um beside lines wider than 10 um (0.6 um). TopMetal2 has no line wider than 5 um, so its rule does not apply. The kit's DRC deck stays the judge of every rule.

## Model

model/velqa_lna.va describes the LNA at its pins. The pin sees a shunt capacitance cpin and a series rin, lin and cin to vss, so it reflects as the transistors' input does and draws no DC current. The noise is a voltage in series with the pin, sized for nf_db against a 50 ohm source at 290 K. The voltage across cin, scaled to half the source EMF at f_tone and with its DC removed through a 100 ns high-pass, drives the nonlinearity vsat tanh(u/vsat), where u is a cubic chosen so that the whole cubic term is a1 x - a3 x^3, and x is held at the cubic's turning point where it would fold back. A band-pass resonance of unit gain at fc with quality factor q follows, written as a parallel RLC with ddt on two internal nodes. The outputs split the differential signal with the fitted amplitude and phase imbalance, where the phase part uses the inductor current of the resonance, scaled to be exact at f_imbalance. Each output is a voltage source behind rout in series with lout, or rout with cout across it when the fitted output is capacitive. The pd input, while at least 25 uA flows into iref, starts a timer, and the enable rises with the lag t_wake once the timer passes t_dead. The enable scales the gain, the output common mode and the supply current between their fitted values. `make model` compiles it with OpenVAF into build/model.

Two command benches fit the model on the extracted core, bias and followers at each corner and run it against them. The gain throughout is vdm over half the source EMF, which is the model's reference too (case C2). Both run their transistor decks side by side through one queue, at most four at once. The arithmetic is in scripts/model_fit.tcl, with tests in tests/model_fit.tcl.

The model bench (benches/model.tcl, bench model of signoff/velqa.toml) holds only what rows iip3 and model_gain need, because the planted fault on the model reruns it at every corner. It runs the transistor AC over 23 band points, the AC from 0.5 to 6 GHz with S11, the noise over the band, the power-down current from a 2 us transient and single tones at 2.44 GHz from -35 to -20 dBm in 3 dB steps. The input network is fitted to S11 on the logarithm of the ratio of model to transistor reflection. The output resonance is fitted to the gain into the bench's own switch pairs divided by the input network's transfer, with the 23 band points at a thousand times the weight of the wide points. The sweep's complex fundamental gain is fitted as g0 + g2 A^2, and a3 takes the magnitude of -4/3 g2 a1/g0 (case C1). One load does not show the output impedance, so the card drives that load through rout of 0.01 ohm with no lout or cout, and a1 is the gain into it. The sweep holds no saturation either, so vsat is set where the card's fifth-order term moves the products of the two-tone run by 0.1% (7.19 V at tt), and the two tones stay cubic. A level taken from the -20 dBm sweep tone instead would not exist at the drawn vbf fault, whose cubic turns at 0.030 V, below that tone's 0.032 V. The noise figure is the band's highest, the supply current that of the -35 dBm run. The bench writes velqa_lna.card, runs the model in the same fixtures and prints the largest gain difference over the 23 band points, the two-tone intercept at -30 dBm a tone and the S11 differences.

The fidelity bench (benches/fidelity.tcl, bench fidelity) sources the model bench's procs and queues the same transistor runs beside its own, so it fits the same card. Its own runs are the AC with a second switch pair on each output and a wake-up transient with a -40 dBm tone. The two loads give the output impedance and the open-output gain at each band point (a Thevenin source, with the current into the second pair measured), and rout and lout are fitted to that impedance. The output resonance is fitted again, to the open-output gain. t_dead and t_wake come from the wake-up envelope, taken over windows of four cycles, from the time the gain first reaches 20 dB below its final value and the time it stays within 1 dB. At tt it also runs the tones at -10 and -5 dBm, to which vsat is fitted with a3 held, and a -40 dBm wanted tone at 2.44 GHz alone and under a -10 dBm blocker at 0.9 GHz and at 5.5 GHz, whose 50 ns window holds whole cycles of the wanted tone and of both blockers. These transients take minutes each, so the other corners fit no cubic, which the AC runs and the -40 dBm wake-up tone do not reach. The bench writes its part of the card (a1, fc, q, rout, lout, cout, t_dead, t_wake and, at tt, vsat) as velqa_lna_fidelity.card, lays it over the model bench's card and writes the result as velqa_lna.card. Where the part gives a1 without a3 or vsat, those scale with a1, so the cubic and the saturation keep their place against the input. It then runs that card against the transistors and prints the gain difference with the second load, the wake-up time difference and, at tt, the gain difference at -10 and -5 dBm, the card's own two-tone intercept and the gain each loses under each blocker.

`make model-cards` lays each corner's fidelity part over its model card from the last sign-off run and writes model/velqa_lna.lib. The strong tones run at tt alone, so the other corners take the tt vsat, and the library says so in its comment lines.

The model bench's card gives an intercept 0.20 dB above the full card at tt (-4.534 against -4.734 dBm, `signoff sim signoff/velqa.toml model --corner tt` and the card_iip3_dbm figure of the fidelity bench at tt). Model two-tone runs at tt with one change at a time split the step:

| card | intercept at tt (dBm) |
|---|---|
| full card: rout 51.1 ohm, open-output a1, vsat 0.748 V | -4.734 |
| full card with vsat 4.94 V | -4.644 |
| model bench's card with vsat 0.743 V | -4.621 |
| model bench's card: rout 0.01 ohm, loaded a1, vsat 7.19 V | -4.534 |

About 0.11 dB comes from the 51 ohm output, which drives the switch pairs whose nonlinearity the cubic fitted on the loaded transistors already holds, and 0.09 dB from the fifth-order term of the fitted tanh at -30 dBm tones. The model bench's card sits 0.22 dB below the transistor two-tone run (-4.31 dBm), the full card 0.42 dB below it, so both stay on the cautious side.

Run one after the other at tt on a shared machine, the model bench took 144 s and the fidelity bench 332 s. The model bench before the split, which also ran the second load, the wake-up and the strong tones, took 390 s, and the fidelity bench of that time, which ran that whole bench in a folder of its own before its blockers, 528 s. The fidelity bench gives the same card and the same figures at tt as that model bench and fidelity bench did.

Model bench of the sign-off run `signoff run signoff/velqa.toml` (`make signoff`), on the extracted blocks with the segmented core (gain at fc into the bench's own switch pairs):

| corner | gain at fc (dB) | fc (GHz) | q | gain error (dB) | model IIP3 (dBm) | sweep IIP3 (dBm) | fit residual (%) | cubic phase (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 20.79 | 2.413 | 1.48 | 0.029 | -4.31 | -4.20 | 0.83 | -163.7 |
| slow_cold | 19.94 | 2.374 | 1.40 | 0.024 | -6.24 | -6.08 | 0.82 | -166.3 |
| slow_hot | 21.33 | 2.396 | 1.83 | 0.011 | -5.70 | -5.55 | 0.44 | -172.7 |
| fast_hot | 20.67 | 2.454 | 1.46 | 0.028 | -3.41 | -3.33 | 0.38 | -165.2 |
| fast_cold | 18.74 | 2.424 | 1.12 | 0.041 | -4.37 | -4.28 | 0.46 | -169.0 |

The fitted resonance now sits in or near the band, because the input network carries the broad match and the output resonance is fitted to the gain divided by it. The fit residual is the RMS miss of the cubic over the six sweep points as a share of the gain change at -20 dBm. The model's intercept lies 0.08 to 0.16 dB below the sweep's, because its resonance shapes the products at 2.38 and 2.44 GHz a little differently from the tones.

The model bench's intercept at tt is -4.31 dBm and the transistor two-tone run on the extracted blocks gives -4.08 dBm (`make record-two-tone`, runs/two_tone.txt). At slow_cold they are -6.24 dBm and -6.03 dBm. The model sits 0.23 and 0.21 dB below the transistors, on the cautious side. On the library's tt card (`make iip3`, runs/iip3.txt) the intercept is -4.18 dBm at -40 dBm tones at 2.44 GHz and falls to -4.94 dBm at -20 dBm and -5.06 dBm at -15 dBm tones, where the saturation adds products. The input P1dB of the tt card is -14.3 to -14.0 dBm across the band (`make compression`, runs/compression.txt), about 10 dB below the intercept.

### Headroom of M0 at the top of the sweep

The bench takes v(x0) - v(s0) over the -20 dBm run, since extracted devices could be renumbered. The quiescent figures come from the operating point on the extracted blocks (`make record-op`, runs/op_point.txt), the lowest vds from the model bench of the sign-off run.

| corner | lowest vds of M0 at -20 dBm (V) | quiescent vds (V) | vdsat (V) |
|---|---|---|---|
| tt | 0.262 | 0.323 | 0.207 |
| slow_cold | 0.188 | 0.246 | 0.184 |
| slow_hot | 0.233 | 0.292 | 0.211 |
| fast_hot | 0.293 | 0.354 | 0.228 |
| fast_cold | 0.211 | 0.269 | 0.201 |

At slow_cold and fast_cold M0 touches its saturation voltage at the peaks of a -20 dBm input, so the sweep stops where the fit is still cubic (residual below 1%). Higher levels would start to fit the triode region (case R8).

### Planted fault on the model

The circuit fault that moves the model is tests/faults/vbf_diode_drawn_wide.patch: the diode that sets vbf is drawn 10 um wide instead of 1 um, so the follower sinks carry about 0.12 mA instead of 1.2 mA. Row iip3 catches it at every corner, at -15.0 dBm at tt, -15.4 dBm at slow_cold, -13.6 dBm at slow_hot, -14.1 dBm at fast_hot and -14.4 dBm at fast_cold (faults check of the sign-off run on the segmented core).

The vcas drop resistor was tried first, drawn 5 um wide instead of 0.5 um, which leaves a tenth of its 0.29 V drop. The lowest vds of M0 over the sweep fell to 0.08 V at slow_cold and fast_cold, but the intercept stayed at -7.5 dBm at slow_cold and -6.6 dBm at fast_cold (model bench, one corner each), because the gain falls with the linearity (15.0 dB and 13.4 dB at fc). Row iip3 does not catch that slip, and it was not run against the other rows.

## Bias, followers and power-down

lna_bias takes the 50 uA reference in an NMOS diode that stays connected in power-down, so the reference current always has a path to vss (the pin sits at 0.50 V at tt before release). A PMOS mirror with a low-voltage cascode, in 20 uA units, sources 100 uA into MB, 20 uA into the follower-sink diode (vbf), 20 uA into the vcas stack and 20 uA into the vfg stack. The mirror's NMOS sinks are cut at their sources in power-down, every PMOS gate is pulled to vdd, and nbias, vcas, vfg and vbf are pulled to vss.

vcas is a replica of MB at its current density plus a 14.5 kohm rsil drop of 0.29 V, so that x0 keeps a similar margin over the saturation voltage of M0 at every corner. vfg is a replica of the follower at its current density (4 um at 20 uA, 5 uA per um) on a triode device of 0.5 um / 1.4 um, so the follower output sits at 0.40 V at tt (0.31 V at slow_cold, 0.50 V at fast_hot).

The one-shot charges a 1.35 pF cap_cmim from a 2 uA copy of the reference. A long, narrow inverter detects the threshold, and fc is high while pd is high or the capacitor has not tripped. In the whole LNA fc falls 370 ns after the pd edge at fast_cold, 421 ns at tt and 466 ns at slow_hot, against the 250 ns minimum at slow_cold (plot_wake bench of runs/plots.toml, `make plots`).

Each follower is AC-coupled through Cc (1.35 pF) with a 1.45 kohm rsil gate feed from vfg. The NMOS follower is 240 um / 0.13 um in 48 fingers of 5 um, which runs at 5 uA per um, and the sink is 60 fingers of 1 um at L = 0.5 um, which mirrors the 1 um / 0.5 um diode at 60 to 1 (1.2 mA). In the whole LNA its gain from the drain node into the mixer pair is 0.73 at tt and 0.72 to 0.74 over the corners on the drawn follower (`make record-op`, runs/op_point.txt), against 0.76 and 0.75 to 0.77 on the schematic follower, which no longer carries wire loads (runs/op_point_schematic.txt), limited by body effect, output conductance and the 240 um gate on the feed. The 60 um follower of the first cut gave 0.78, but its noise took 0.23 of noise factor at slow_hot against 0.11 now (see 'Stretch noise figure').

## Drawn bias and follower

layout/lna_bias.tcl and layout/lna_follower.tcl draw the two blocks in Magic from the kit's generators, in the manner of the core, and `make layout` builds them with it. One follower layout serves both outputs. Each block has its own configuration (signoff/velqa_bias.toml, signoff/velqa_follower.toml) that judges DRC, LVS, extraction and one row on the block alone at the five corners of the blocks' locked limits, and signoff/velqa.toml simulates both from signoff's own extraction, since neither has RF devices whose gate resistance a finger split would hide.

### Bias

The bias is drawn as six rows of single-sided devices with routing channels between them. Each row has its gate contacts on one side, and its source and drain stripes run out on Metal1 to pads with 2 by 2 Via1 cuts on the other, from which Metal2 stubs drop to Metal3 tracks in the channel. Metal4 risers join a net's tracks across channels. From south to north:

| row | gates | devices |
|---|---|---|
| N2 | down | the source switches of the iref diode and its sinks, the fc NMOS pair |
| N1 | up | the iref diode XMref (5 fingers of 1 um, L = 1 um) and its sinks XMsink_p (2) and XMsink_c (1), with a dummy at each end |
| N3 | down | the pd buffer NMOS, the pull-downs, the one-shot reset, the detector NMOS and the replicas XMbf_d, XMcs_d, XMfg_r and XMfg_d |
| P1 | up | the pd buffer PMOS, the gate pull-ups, the fc PMOS, the detector PMOS, the one-shot source and XMpcas |
| P2 | down | the cascodes (5 um fingers, L = 0.5 um) with a dummy at each end |
| P3 | up | the reference and its copies as one row of 20 fingers of 5 um (L = 1 um) |

The P3 row holds nine units of two fingers in the order nbias, nbias, vbf, vcas, reference, vfg, nbias, nbias, nbias, with the reference in the middle and a dummy finger at each end, so every copy sees the reference's environment. XMbf_d and XMcs_d are each the middle finger of three, with dummy fingers beside them as MB has in the core, and XMcs_d runs at MB's current density. A ptap ring closes around the NMOS rows and an ntap ring around the PMOS rows inside one nwell, with tap strips across every channel, so no N+ area is more than 10.8 um from a tie (`make rules`). XRcs is drawn as 20 straight rsil segments in series east of the ring, and the four MIM capacitors sit over the rows. nbias, vcas and fc leave on the east edge toward the core, vfg and vbf on the north edge toward the followers, and iref and pd on the west edge.

The three dummies whose gates sit on a signal net (pg, vbf, cs1) are in the schematic, because LVS keeps a shorted device whose gate is on another net. Dummies with every terminal on one net drop out.

The mirror-current row runs benches/bias_mirror.sp, in which the extracted bias feeds a copy of the core's mirror: MB between its two dummies, and one M0 finger under one M2 finger on vcas, with 32 times RD0 and the loss of Ld0 as the drain load, so the finger sits at the x0 voltage of the core. The band is 58 to 110 uA. Its ends are 0.8 of the lowest nominal corner (72.9 uA at slow_cold) and 1.2 of the highest (91.8 uA at fast_hot). The band was set by shifting the branch current a fifth either way, with the nbias source built from four and from six units in place of five in a scratch copy of the whole LNA (ac, noise and wakeup benches, one corner each). At four units nf at slow_hot is 4.41 dB against 4.23 dB, under the 4.5 dB stretch row, and the lowest gain is 18.8 dB at fast_cold. At six units nf at slow_hot is 4.14 dB, and the supply power at fast_cold is 12.0 mW (the row holds power at tt only). A single MB finger sets all 32 fingers of M0, so its mismatch moves the whole branch, and the 30 samples a corner spread by about 6 uA (one sigma).

### Follower

The follower is 109.5 um by 39.5 um, with the core above it and the mixer below. Mf (48 fingers of 5 um) sits over the sink row, Cc on the left and Cb on the right, and Rg runs along the top edge as one straight segment. Both rows of Mf's gate contacts are strapped on Metal1 and Metal2, and the two rails climb to TopMetal1 on the Cc side and are joined at the far end. The drain (vdd) and source (out) bars are doubled on Metal3 and Metal4, 1.915 um wide on each metal and 0.8 um apart, and leave at both ends, so the worst bar carries about 0.5 mA per um at fast_hot (1.2 mA). The sink Ms is one row of 62 fingers of 1 um at L = 0.5 um, with a shorted dummy at each end in the schematic as well, and its gates are contacted on the top side only, which keeps the out bar away from vbf. in and vdd leave on the top edge, out and vss on the bottom edge, and vfg and vbf on the right edge toward the bias.

The gate node gf is a high-impedance RF node, so every femtofarad on it divides the gain. The first layout put 34.5 fF on gf and gave 0.696 at slow_hot against the 0.70 row. Cut rows along the rails under a TopMetal1 plate (16 fF), the generator's guard ring with Metal2 over it (8 fF) and lifts at the far end (9 fF) took most of it. The lifts now sit on the Cc side only, the rails are joined at the far end, and the ring is drawn by the script clear of the gate bars, which leaves 19.5 fF on gf to vss. Mf's own stripes put 37 fF between out and vdd, which the 20 fF estimate left out, so the extracted gain at tt is 0.719 against 0.739 on the schematic.

In the whole LNA the drawn followers and bias cost little gain: the lowest gain at tt went from 21.38 dB to 21.34 dB between the sign-off runs on the schematic and on the drawn blocks, and the noise figure at slow_hot from 4.234 dB to 4.239 dB. The intercept fell more, from -3.84 to -4.49 dBm at tt and from -5.95 to -6.38 dBm at slow_cold, still 3.6 dB above the -10 dBm row at its worst.

## Drawn gain-step switch

layout/lna_step.tcl draws lna_step from the kit's generators, and `make layout` builds it with the other blocks. It is 31.2 um by 33.9 um, 1,058 um2 (lna_step.area_um2 from the LVS check of `signoff run signoff/velqa_step.toml`), and Chold sets both sides. Its configuration judges DRC, LVS, the extraction and one row on the block alone at the five corners of the blocks' locked limits. The two pass devices have four fingers each, so `make extract` merges them with `scripts/merge_fingers.tcl -plain`, and the configuration simulates that netlist.

The switches sit along the north edge under the core's segment ports, the drain side west of the axis and the dump side as its mirror image. Each pass PMOS (four fingers of 5 um) carries its segment net on the three even stripes and vcas on the two odd ones, strapped by Metal3 bars over the upper and lower halves of the device as in the core's rows. The two vcas bars meet on the axis, where a Metal4 riser 1.6 um wide takes vcas to the north edge, and each segment bar climbs to a Metal4 riser 2.2 um wide over its pass device. Each hold NMOS (one finger of 4 um) sits outside its pass device in its own ptap ring, with the segment net on its inner stripe and hold on its outer one, and its gate pads join the pass device's gate rail on Metal2.

The pass devices share an nwell of their own inside an ntap ring on vcas. The ring climbs to the vcas bars on the axis through 8 Via1 and 8 Via2. The well lies 3.1 um from the logic's nwell on vdd, against the 1.8 um that NW.b1 asks between wells on different nets.

The hold level is made on both sides of the switches. XMhold_ref (1 um / 0.13 um) sits in its own ptap ring east of the dump side, with its gate on a Metal3 feed from the vcas riser, its source on hold and its drain on the vdd riser. Its gate contact is at one end, and its stripes and gate run out on Metal1 to pads of their own, because the generator's vias on so short a finger break the Metal2 and Via1 spacing. XRhold is one straight rppd of 28 um west of the drain side, from the vss rail on the south edge up to hold. Chold (cap_cmim, 30 um by 30 um) lies over the whole block with its bottom plate on vss, which shields the logic and the switches from hold. A Metal4 riser 1.6 um wide on each side takes hold from the outer stripe of the hold NMOS up past the north edge of Chold, where a Metal5 island and a TopMetal1 tab join it to the top plate, so the two sides meet through the plate. XMhold_ref joins the east riser and XRhold the west one. hold is labelled on the east riser for the testbench.

The logic is seven columns of one PMOS over one NMOS with a shared gate strap, in two rows inside an ntap ring and a ptap ring. The drain-side NAND is at the west end, the dump-side NAND at the east end as its mirror image, and the three inverters lie between them. PMOS stripes run north and NMOS stripes south on Metal2 to Metal3 tracks in the channels above and below the rows, and the gate straps land on tracks in the channel between the rows. vdd and vss stripes drop straight onto the ring strips. Metal4 risers join the tracks of a net, and those of low_gain and pd run on to their pins. Nets whose tracks do not overlap share one track line, and the script stops if two of them come within 0.3 um. vdd leaves the logic's ntap ring on Metal3 for a Metal4 riser east of the dump side, which feeds XMhold_ref and ends in the vdd pin.

| pin | place | metal |
|---|---|---|
| vcas | north edge, on the axis | Metal4, 1.6 um |
| seg_drain, seg_dump | north edge, 3 um west and east of the axis | Metal4, 2.2 um |
| low_gain, pd | south edge, 1.1 um west and east of the axis | Metal4 |
| vdd | north edge, 14.1 um east of the axis | Metal4, 1.0 um |
| vss | south edge, on a rail along the edge | Metal3 |

Every via level of the vcas, segment and hold paths has at least four cuts, counted by region in the GDS that `make layout` writes.

| path | cuts a level |
|---|---|
| segment net, on each pass device | 16 Via3, 15 Via2, 33 Via1 |
| segment net, on each hold NMOS | 9 Via2, 9 Via1 |
| vcas, on the axis and on each pass device | 10 Via3, and 10 Via2 and 22 Via1 a device |
| vcas, the well ring's tie | 8 Via1, 8 Via2 |
| vcas, the feed to XMhold_ref | 6 Via3 on the axis, 4 Via2 and 4 Via1 at the gate |
| hold, each hold NMOS to its riser | 9 Via1, 9 Via2, 27 Via3 |
| hold, each riser to Chold | 9 Via4, 4 TopVia1 |
| hold, XMhold_ref's source | 4 Via1, 4 Via2, 6 Via3 |
| hold, XRhold's upper end | 4 Via1, 4 Via2, 4 Via3 |

The logic nets use single cuts. `make rules` puts every N+ area within 1.80 um of a substrate tie and finds the smallest space beside a wide line to be 0.425 um on Metal1, 0.31 um on Metal2 to Metal4 and 0.70 um on Metal5, between Chold's bottom plate and the islands.

The DC current of the block is the hold level over XRhold, about 14 uA at slow_cold to 21 uA at fast_hot from vdd, and leakage, at most 1.2 nA out of the vcas pin at fast_hot. Every metal holds 1 mA per um by far at DC. Charge flows mainly while low_gain changes. The peaks below come from the testbench at fast_cold, the highest corner, and last less than a nanosecond. A held net discharges into hold, so the hold path carries at most the peak of its segment pin.

| metal | width | peak at a low_gain edge | peak density |
|---|---|---|---|
| vcas riser, Metal4 | 1.6 um | 1.39 mA | 0.87 mA per um |
| vcas bar, Metal3 | 2.165 um | 1.39 mA | 0.64 mA per um |
| segment riser, Metal4 | 2.2 um | 1.19 mA | 0.54 mA per um |
| segment bar, Metal3 | 2.165 um | 1.19 mA | 0.55 mA per um |
| segment plate on the hold NMOS, Metal3 | 1.95 um | 1.19 mA | 0.61 mA per um |
| hold plate on the hold NMOS, Metal3 | 3.73 um | 1.19 mA | 0.32 mA per um |
| hold riser, Metal4 | 1.6 um | 1.19 mA | 0.74 mA per um |
| vdd link from the logic's ring, Metal3 | 2.12 um | 0.89 mA into the vdd pin | 0.42 mA per um |
| vdd riser, Metal4 | 1.0 um | 0.89 mA into the vdd pin | 0.89 mA per um |

The logic stubs (Metal2, 0.2 um) carry only the gate charge of the switches, and their peaks were not measured one by one.

benches/step_settle.sp drives low_gain through 500 ohm with 200 ps edges, high at 20 ns and low at 520 ns, with pd low. Each segment net carries two rows of 26 fingers of 3 um / 0.13 um with the kit's RF model (rfmode=1) and with drain and source at 1.1 V and 0.3 V, and vcas comes from 0.97 V through 15 kohm with a 45 um by 45 um cap_cmim for Cvcas. For each edge the testbench takes the time from the low_gain edge at the pin until the released net stays within 10 mV of vcas and the held one within 10 mV of hold (v(xdut.hold)), and prints a time only if both nets are inside their bands over the last 100 ns before the next edge or the end of the run. It also prints the hold level before the rising edge and the largest excursion of hold from its level before each edge until the next edge or the end of the run.

The figures below come from the sign-off run of signoff/velqa_step.toml on the extracted block.

| corner | after the rising edge | after the falling edge | vcas dip | hold level | hold excursion |
|---|---|---|---|---|---|
| tt | 0.85 ns | 0.89 ns | 41 mV | 326 mV | 82 mV |
| slow_cold | 1.67 ns | 1.73 ns | 39 mV | 267 mV | 73 mV |
| slow_hot | 1.65 ns | 1.71 ns | 37 mV | 309 mV | 69 mV |
| fast_hot | 0.56 ns | 0.59 ns | 45 mV | 384 mV | 88 mV |
| fast_cold | 0.52 ns | 0.54 ns | 48 mV | 338 mV | 95 mV |

The excursion is the lift of hold as a released net falls into Chold, and it decays through XRhold. The testbench holds vcas at 0.97 V at every corner, while the LNA's vcas is 0.924 V at fast_hot and 0.884 V at fast_cold (`make record-op`, runs/op_point.txt), so in the LNA hold sits lower than in this table at those corners.

The row's limit is 20 ns, a tenth of the 200 ns that a mode change may take, so the rest of that budget is left to vcas as it recovers on Cvcas behind the bias block.

The planted fault tests/faults/step_nand_gate_on_lgb.patch types the gate net of the drain-side NAND's second column as lgb in place of pdb, so that NAND no longer sees pd. LVS of velqa_step catches it.

## Noise at slow_hot

The noise figure at slow_hot is 4.24 dB at its worst band point, the band's upper edge, in the high-gain mode (sign-off run on the extracted blocks with the segmented core, and the capacitance-only column of `make record-rc`, runs/rc_extraction.txt). The split below comes from `make noise-split` (runs/noise_split.txt), which runs one noise point at 2.44 GHz, finds every device by its nets in the netlist that signoff assembled, and refers each contribution to the source as noise factor. The cascode groups count with M2 and M3 whichever way they conduct, and the devices of lna_step form a group of their own. On the segmented core its groups add up to 1.61, which is 4.16 dB at 2.44 GHz, the same as the drawn blocks before the segmentation (1.60). The first drawn core (the same target on commit ddcd7b1) gave 1.91 (4.64 dB), and the schematic core (commit 71266d7, with Lg at 9 nH and Lg1 at 6.2 nH) 1.74 (4.37 dB), against the 2.2 of the plan's budget less one.

| source | segmented core | drawn blocks before | first drawn core | schematic |
|---|---|---|---|---|
| M0 | 0.61 | 0.61 | 0.64 | 0.55 |
| of which channel | 0.23 | 0.23 | 0.24 | 0.21 |
| of which gate resistance | 0.20 | 0.20 | 0.22 | 0.18 |
| of which substrate | 0.14 | 0.14 | 0.14 | 0.12 |
| of which induced gate noise | 0.04 | 0.04 | 0.04 | 0.03 |
| Lg loss | 0.25 | 0.25 | 0.25 | 0.28 |
| M1 | 0.14 | 0.21 | 0.22 | 0.21 |
| RD0 and RD1 | 0.16 | 0.16 | 0.21 | 0.19 |
| M2 (all three groups) | 0.10 | 0.11 | 0.13 | 0.12 |
| followers and their sinks | 0.11 | 0.11 | 0.23 | 0.22 |
| gain-step switch lna_step | 0.07 | | | |
| Lg1 loss | 0.05 | 0.05 | 0.05 | 0.05 |
| Ls0 loss | 0.03 | 0.03 | 0.03 | 0.03 |
| Ld0, Ld1 and Ls1 loss | 0.04 | 0.03 | 0.04 | 0.03 |
| M3 (all three groups) | 0.03 | 0.02 | 0.02 | 0.02 |
| RB0 | 0.02 | 0.02 | 0.08 | 0.04 |
| the rest | 0.01 | 0.01 | 0.01 | 0.01 |

The drawn blocks gain on the followers (240 um against 60 um), on the de-Q resistors (212 ohm against 161 ohm, with more gain ahead of everything after them) and on RB0 (rppd, see 'RB0 noise on the drawn core'). M0, whose gate sees the drawn g0 wiring, still loses most against the schematic. The segmented core trades 0.07 of M1's share, with Lg1 at 5.5 nH, for the 0.07 that lna_step puts on the shared segment gates. That noise reaches the outputs mostly as common mode, and how it divides among the pass devices, the hold follower and XRhold was not split further. The dump loads add 0.001.

## Design failures

### Noise figure over budget in the first cut

The first core missed the 5.0 dB row at slow_hot. The budget had not carried the gate and substrate resistances of the kit's RF model, the de-Q resistors took more than their share at the first core gain, and the followers took several times the 0.1 allotted to them. The fix raised the input Q (Cex0 from 0.49 to 0.29 pF, Lg from 7 to 9 nH, Ls0 from 1.5 to 1.1 nH), raised RD to 161 ohm so that the post-stage noise is divided by more gain, and doubled RB0 to 10 kohm. A branch current raised to 3 mA gained little for its power and was not kept.

### Mirror ratio of the core

A 25 to 1 mirror from MB gave well under the 2.5 mA planned per branch, because M0 sits at a drain-source voltage of 0.32 V against the 0.64 V of the diode MB (`make record-op` at tt), and at 0.13 um the drain-induced barrier lowering costs it a large share of its current. MB is one finger of M0's width, a ratio of 32. The branch current follows vcas as a result (case D5 of the design review).

### Follower sink ratio

With 5 um fingers the sink carried well over its 1.2 mA from the 20 uA diode, because the 1 um diode shows a narrow-width offset. The sink now uses 1 um fingers, like the diode.

### Output common mode too low

With vfg made by a plain diode stack the outputs sat too low for the mixer switches, because the follower needs a large gate-source voltage at 1.2 mA with its body effect. vfg now comes from a replica of the follower at its current density, which puts the output at 0.40 V at tt (wakeup bench).

### vcas did not track the corners

The first vcas stack gave a lower vcas at slow_cold than at fast_hot, the opposite of what M0's headroom and the balance network want. It now sits a fixed 0.29 V above a replica of MB.

### rsil length with bends

The first vcas resistor was written with its whole length and b = 19, and vcas came out near the supply. The rsil model takes l as the length of one segment when b is set, so the resistor was twenty times too long. The segment length is now 51 um.

### Ringing after a supply kick

The first stability run printed a late over early ratio far above the 0.05 row. vfg was a shared, unbypassed node of several kohm, so the follower gates pumped charge into it through their feeds after each kick, and the PMOS mirror gates did not follow a supply step. A 4.9 kohm gate feed with 1.35 pF also recovered with a 7 ns time constant that still showed 15 ns later. The fix adds 1.9 pF on vfg, ties the PMOS gates pg and pc to vdd with 0.6 pF each, and cuts the follower feed to 1.45 kohm (2 ns). The bench also takes the ringing about the straight line that best fits each window, because a monotonic recovery of a bias node is settling and not ringing. The ratio is now 0.013 at its worst (fast_cold).

### Two-tone products that grew linearly

The first two-tone run on the core block printed third-order products that grew one to one with the input, so it measured numerical leakage and not distortion. The two_tone bench now takes the products over 50 ns, a whole number of cycles of every tone and product, with a 1 ps step.

### Whole-circuit gain with coarse time steps

With Gear integration and 20 ps steps the whole bench read clearly below the AC gain, because the integration damps a 2.44 GHz signal at about 20 points a cycle. The bench uses trapezoidal integration with 10 ps steps, which agreed with Gear at 4 ps at a third of the run time.

### Fast charge at slow corners

The NMOS fast-charge switches see only about 0.37 V of gate drive over nbias at slow_cold (1.08 V less the 0.71 V of nbias from `make record-op`), so they barely conduct there. RB1 was cut from the planned 10 kohm to 3.9 kohm and MF1 widened to 20 um. Supply current still settles in 513 ns at slow_cold on the extracted core, within the 1000 ns row, but vb1 steps by a few millivolts when fc falls at the slow corners. A transmission gate would need an inverted fc inside the core.

### Gate resistance lost with the fingers

The first extracted netlist carried rfmode=1 on each of the 32 fingers of M0 to M3 as separate instances, and the noise figure at slow_hot came out well below the schematic's. With Magic's netlist as it is (build/extracted/lna_core.spice in the extracted key of signoff/velqa.toml) the present core reads 3.64 dB at slow_hot against 4.72 dB with the fingers merged, and the noise split gives M0's gate resistance as 0.013 of noise factor against 0.22. The fingers are now merged back into the schematic's devices by scripts/merge_fingers.tcl, as 'Extraction and the RF fingers' describes.

### Noise figure after extraction

With the fingers merged and Lg at 9 nH, as on the schematic, the noise figure at slow_hot was 4.97 dB against the 5.0 dB row, and S11 at slow_cold had risen from -19.0 dB on the schematic (commit 71266d7) to -12.1 dB. The drawn g0 carries 50 fF where the schematic estimated 8 fF, which moved the input resonance down, and the x0 and x1 wiring lowers the gain that divides the noise of M1, the cascodes and the loads. Lg was stepped from 7 to 9.5 nH on the extracted core. At 8 nH the noise figure is 4.72 dB at slow_hot and S11 is -14.3 dB or lower at every corner, while 7.5 nH gave 4.71 dB with S11 of -11.6 dB at fast_hot.

### Balance after extraction

With Lg1 at 6.2 nH the extracted core gave -24.9 dB of balance at slow_cold before mismatch, where the schematic core gives -27.0 dB (commit 71266d7). The extra wiring on x0, x1 and g1 shifts the phase of the drive to g1. Lg1 was stepped from 5.9 to 6.35 nH at all five corners. At 5.9 nH the worst corner is slow_cold at -27.1 dB before mismatch and -26.3 dB over 30 samples, with fast_hot next at -28.0 dB. A smaller Lg1 trades slow_cold against fast_hot.

### RB0 noise on the drawn core

RB0 gave 0.08 of noise factor on the extracted core against 0.035 on the schematic. It was 720 um of rsil at the minimum width, and its capacitance to the substrate, spread along the line, made it look like about 3 kohm rather than 10 kohm from g0 at 2.44 GHz. The kit's model of one bent device lumps that capacitance at the ends and misses the effect. RB0 is now 20 kohm of rppd (260 ohm per square) in two straight segments of 19 um, which carry a fortieth of the area, and it gives 0.017 of noise factor (`make noise-split`). On the extracted core this alone lowered the noise figure at slow_hot from 4.48 dB to 4.23 dB (noise bench). A 10 kohm rppd gave 4.29 dB.

### Stretch noise figure

The drawn core met the 5.0 dB row but missed the 4.5 dB stretch row at slow_hot (4.72 dB) and fast_hot (4.54 dB). The split at slow_hot put the followers at 0.23 and the de-Q resistors at 0.21 of noise factor. The 161 ohm loads gave too little gain ahead of the followers, and a 60 um follower had too little transconductance against its own noise and its sink's. RD0 and RD1 are now 59.5 um long (212 ohm), and each follower is 240 um in 48 fingers of 5 um at the same 1.2 mA, which also lifts the gain by about 2 dB at every corner. The vfg replica is widened to 4 um so that it stays at the follower's current density, and its triode device is shortened to 1.4 um so that the output stays near 0.40 V at tt. A longer RD costs balance at fast_hot, because the larger drain impedance raises the impedance that the cascode presents at x0 and with it the drive to M1. A larger Rg saved up to 0.06 dB but cost about 0.5 dB of balance at fast_hot, and a follower of 300 um or more gave no further gain. Together with RB0 in rppd, the noise figure is 4.23 dB at slow_hot and 3.97 dB at fast_hot on the repaired core (sign-off run).

More fingers on M0 do not help in this kit's model. On the schematic at slow_hot, 48 and 64 fingers at 96 um gave 4.23 dB and 4.43 dB against 4.00 dB for 32, because the RF model adds width per finger to its charge and the gate resistance term stays. Fewer, longer fingers gave less (3.71 dB with 16), and so did parallel instances, but both change MB's unit finger and the mirror ratio, and how much of it is silicon rather than the model's per-instance terms is not known, so M0 keeps 32 fingers of 3 um.

### Noise figure after the layout repairs

The first repaired core read 4.82 dB at slow_hot against 4.72 dB before the repairs, on the capacitance-only extraction. The cut rows that feed the gate rails ran 0.25 um from the drain and source bars on Metal3 and Metal4 and added about 7 fF from g0 to x0, 9 fF from g0 to s0 and 10 fF from d0 to vcas. The rows now stand 0.6 um outward of the rails and the lower cascode rails have none, which brought 0.03 dB back. Via1 over the whole source stripe lowered the s0 path from 1.61 to 1.44 ohm but added stripe capacitance that cost as much noise figure, so the source vias cover half the stripe again.

### Balance fault that no longer fails

On the repaired core the planted slip that gives Lg1 the 8 nH of Lg moved balance only to -22.2 dB at tt and -20.1 dB at slow_cold over 30 samples, inside the -20 dB row, so the faults check of the sign-off run failed on it. The repairs and the new loads left the balance network less sensitive to Lg1 than the first core. The slip stays as a listed miss in signoff/pending, and a second slip in the same file, Lg1 returned to vss instead of vb1, gives -6.1 dB at tt and at fast_hot (ac bench, one corner each), so balance_all_corners catches it.

The plan's worst-corner budget of -24 dB is now a row of its own, balance_margin, with 30 samples at every corner. On the segmented core the slip gives -21.0 to -22.7 dB before mismatch at every corner (ac bench with Lg1 at 8 nH), so balance_margin catches it and it is no longer a listed miss.

### Operating point with the segmented resistors

Without rshunt, 5 of the 150 mismatch runs of the ac bench on the extracted core stop at the operating point, with a singular matrix reported at a node between two RB0 segments, and the schematic core of commit 71266d7 loses one run at fast_hot the same way. The configurations now set rshunt=1e12, which puts 1 Tohm from every node to ground. The 30 samples at tt give the same balance range (-38.27 to -33.32 dB) with and without it.

### Layout rule and LVS failures

The layout reached zero DRC errors and an LVS match after these fixes.
- Magic does not extract the rsil generator's snake, so LVS found no resistor. RB0 and RB1 are drawn as straight segments in series.
- The rsil contacts' own Metal2 pads were below the minimum area (M2.d, 36 places). The segments are drawn without vias, with vias only at the chain ends.
- With half-stripe vias on the transistors, some Via2 lacked end enclosure (V2.c1, 132 places). The Via2 now stop 1.15 um from the device centre.
- The resistor jumpers overhung the next contact pad (M1.b, 16 places). Each jumper now spans exactly the two pads it joins.
- A vss strap merged along a guard ring's top row made a wide line 0.185 um from the gate bar (M1.e, 7 places). The straps now leave the rings from their sides.
- The g1 and g0 wires ran 1.3 um and 1.1 um from the top plates of Cex1 and Cex0 (TM1.b). Both were moved down.
- A via stack's TopMetal1 stuck out of its strap with a corner closer than 1.64 um (TM1.a). One rectangle now covers both.
- A label placed after a mirrored pair landed on the mirror shape (g0 on the g1 side), and a via stack given reversed coordinates got shrunken metal margins. Both were found by reading the GDS back and are fixed.
- LVS refused the schematic while lna_core.sp still held its estimated wire loads, which are ideal capacitors. They left the cell once the core was drawn.
- The repaired core's first draft had the gate cut rows of M1 and M3 painted from right to left, which shrank their Metal4 and Metal5 to under the minimum width (M4.a, M5.a). The procedure now orders its coordinates.
- The TopVia2 row of the vcas bus gave no cuts, because Magic fits TopVia2 into an area only 0.5 um inside its edge, and the area was 1.4 um tall. Its area is 1.9 um tall. In the same way a 3.6 um square gives one TopVia2, so the RD tops and the vb1 ties have 4 um squares for four cuts.
- The upper cut rows of the cascodes, moved outward, came within 0.02 um of the d0 return on Metal4 (M4.b, M4.e). The return runs 0.6 um higher.
- The first rppd for RB0 had its inner tie's Metal1 pad 0.06 um from the resistor head (M1.b, a notch). The pad now overlaps the head.
- The rppd had no EXTBlock in the GDS, so LVS saw no resistor. `make layout` adds the mark (scripts/resistor_marks.tcl).
- With MB between two dummies whose gates share its contact bar, LVS dropped the dummy on nbias but kept the one with drain and source on vss and its gate on nbias. Both dummies are now in the schematic.
- Once the bars of M3 were doubled and linked at both ends, the planted layout fault that cut the x1 bar short left x1 joined through Metal4, so LVS would no longer catch it. The fault now draws the bar of M3's sources as a drain bar, which leaves the sources open, and LVS fails on it.

- In the segmented core the seg_drain joint pad first stood 1.64 um under the seg_dump pad's TopMetal2, enough for TopMetal1 but not for TopMetal2 (TM2.b, one place). The pad sits 2.0 um below it.
- The seg_drain trunk, widened below the corridor on the axis, came 1.6 um from the vcas and seg_dump jogs (TM2.b, two places). It widens 2 um lower.
- The planted layout fault of velqa_core hit the bar of M3's sources alone. The bars of each row are now drawn in one loop over both sides, so the same one-word slip draws the source bars of XM2s and XM3s as drain bars, and LVS still fails on it.

### Bias and follower layout failures

The two blocks reached zero DRC errors and an LVS match after these fixes.
- A Metal1 notch of 0.07 um between a stripe pad and its bar in the bias (M1.b). The first pad row now sits 0.68 um from the row edge, so the pad meets the bar.
- A single-finger pad pushed sideways with no link to its stripe (M1.b). The bar now runs from the stripe to the pad.
- Notches between a gate stub and the generator's gate via pads (M2.b). Each stub is centred on one finger's pad.
- A 0.12 um corner gap between two neighbouring devices' Metal1 in row N3 (M1.b). Devices are spaced by their Metal1 extent, not by their pad centres.
- Latch-up and well rules (LU.a, LU.b, NW.b1, NBL.d) before the rings were drawn. Tap strips now cross every channel, and one nwell covers the PMOS rows.
- Ports without labels, so LVS matched no pin. Every port is labelled with `pin`.
- Extra NMOS and PMOS devices in the extracted bias: dummies with drain and source shorted and their gate on a signal. They are in the schematic.
- The sink's end dummies in the follower, counted by LVS as a third device. They are in the schematic.
- The follower sink stripes' Metal2 under the via cover was 0.138 um2 (M2.d). It is 0.24 um wide.
- The follower's vss bar ended in the middle of the last source finger (M3.a). It runs past it.
- The generator's guard ring moves 0.19 um toward the gates when the bottom contacts are off (pSD.j). The follower's rings are drawn by the script at the usual spacing.
- The first placement of a dummy line beside XMbf_d stopped the planted vbf fault from applying. The dummy lines sit at the end of the cell.

### Gain-step switch failures

The first gain-step switch passed the kit's DRC deck at its first run. These failures were met on the way to its LVS match, its bench and the hold level. The layout with the hold level matched in LVS at its first extraction.
- The first extraction found 45 nets against 14 in the schematic. Every single-cut pad had been painted 0.19 um square, and Magic writes a cut only 5 nm inside a painted via, so no Via1, Via2 or Via3 was written and every stub, tie and riser was open. The pads are painted 0.2 um square.
- The bench first loaded the segment nets with rfmode=1 rows, as the core draws them. At slow_cold the rows that are off (gates held at vss) drove the time step down to about 40 fs with no edge near (50,609 accepted points in the first 2 ns), and the run was stopped after 10 minutes. The rows then used the plain model for a while. With the hold level the rfmode=1 rows run at every corner (10 s at slow_cold on the extracted block), so the bench uses the RF model again. 'Time step stalls of the RF model at -40 C' gives the same stall in the whole LNA.
- With the hold level, the first drawing of XMhold_ref used the generator's vias on its 0.5 um finger with the gate contacted at one end. The generator's Metal2 pads on the stripes came within 0.12 um of its gate pad (M2.b, 4 places), and the added gate stack's Via1 came 0.14 um from the generator's gate Via1 (V1.b, 4 places). XMhold_ref is drawn with viasrc, viadrn and viagate at 0, and its stripes and gate run on Metal1 to pads of their own.
- The vcas feed to XMhold_ref first ran 0.235 um above the segment drain bar, a wide line, where Mn.e asks 0.24 um. The kit's deck passed it and `make rules` failed it. XMhold_ref and its feed moved 0.1 um north, which leaves 0.335 um.

### Gain step with a 212 ohm dump load

The first segmented core returned each dump node through 212 ohm, the value of RD0. On the schematic core the step was 11.8 dB at slow_hot against the 12 dB row, because the six kept fingers sit at a higher drain voltage in the low-gain mode and carry 22% of the branch current rather than 6/32 (0.57 mA against 0.49 mA in the high-gain mode at tt). A lower dump load raises the dump fingers' drain voltage and their share. The dump load is now 150 ohm, and the step is 12.8 dB at its worst on the extracted core (sign-off run).

### Low-gain balance with the plain model on the dump groups

While the time step stalls below were open, the dump groups were tried with the plain model (rfmode=0), since they carry signal only into the dump load. On the extracted core the low-gain balance at slow_cold then read -21.9 dB against -24.9 dB with the RF model (Lg1 at 5.3 nH, ac bench, no mismatch), and the step read 0.6 dB larger. The two models give the groups different charge, so x0 sees another cascode in the low-gain mode and the drive of M1 changes. Every segment group keeps the RF model.

### Time step stalls of the RF model at -40 C

The kit's RF model (rfmode=1) switches on the non-quasi-static charge of PSP. A cascode group that is off, with its gate at vss 0.3 V below its source x0, drove ngspice's time step down to about 1e-22 s at slow_cold and fast_cold. A run of 19 ns in the high-gain mode took 6 minutes against 11 s with the dump groups on the plain model, the mode bench stopped with 'timestep too small' a few nanoseconds after a low_gain edge, and the wakeup bench at slow_cold did not end within 30 minutes. Trapezoidal integration, itl4 of 50 and 100, abstol, vntol and gmin of 1e-10 each moved the stop elsewhere, and slower hold devices passed one corner and failed another. gmin of 1e-9 ran through but puts 1 nA on every junction, against a power-down row of 2 uA.

Two changes together run every bench at every corner. The held net sits at hold, near x0, rather than at vss, so a held group is just off: with hold at 0.25 V the stopped run at fast_cold ended in 19 s, and at 0.15 V and 0.1 V it took 53 s and 80 s. The pass devices' nwell is tied to vcas, which also cleared a stop at the edge at slow_cold. The charge tolerance chgtol is raised from 1e-14 C to 1e-12 C in signoff/velqa.toml, which takes the wakeup bench at slow_cold to 26 s. At tt the whole, stability and wakeup figures agree to five digits with and without it (21.281 dB, 0.004085 and 9.2671 mW). The follower that makes hold is 1 um wide: at 0.5 um hold sat 43 to 70 mV below x0 and the run from the low-gain mode at slow_cold took 1.7 times as long.

### Hold resistor without its bulk terminal

XRhold was first written with two nodes, and ngspice read the model name as a third node and reported an unknown subcircuit rppd. The kit's resistors have a bulk terminal, which goes on vss as it does for RB0.

### Sign-off time with the gain-step mode

The model bench ran its second load, wake-up and strong tones at every corner, and the planted fault on the model reruns it at every corner, so the faults check took 838 s of a CI run of 28 min 45 s. The bench now keeps only the transistor AC, S11, noise, power-down current and the cubic sweep, the fidelity bench holds the rest, and its tones take a 2 ps step, which moves the intercept by at most 0.003 dB against 1 ps at tt, slow_cold and fast_hot. In the first sign-off run of the gain-step mode the faults check took 392 s at a 1 ps step.

### Sign-off time with the drawn followers

The first sign-off run on the drawn bias and followers took 1,231 s for its rows against 210 s with the schematic blocks, because Magic extracts every finger as its own device, so each follower became 110 transistors and the bias 103. The transient benches (model tones, whole, wakeup, stability) carry the cost. `make extract` now also merges the fingers of every multi-finger device of lna_bias and lna_follower back into the schematic's device (scripts/merge_fingers.tcl -plain, the same merge as the core's without rfmode, junction areas summed by net), and signoff/velqa.toml simulates those netlists. The rows then took 316 s. Against the merged netlist, the split one gave 0.08 to 0.14 dB less gain and 0.005 to 0.009 dB more noise figure at the five corners, and the intercept within 0.02 dB. Balance with mismatch moved by up to 0.7 dB, because each finger of the split netlist draws its own mismatch sample. Both rows keep wide margins, so the sign-off stands on the merged netlist, and its gain figures may read up to 0.14 dB high. The block configurations still judge signoff's own split extraction.

### Model and model bench failures

- The clip of the cubic was written `2 / 3 * a1 * vclip`, which Verilog-A evaluates in integers as zero, so the model's output dropped to zero above about -10 dBm. The compression sweep showed it (gain of -17.8 dB at 0 dBm). It is written in reals.
- The first model bench read each figure with a pattern that also matched ngspice's own meas line, which prints the name, the value and the window, so every figure was found twice and the run failed. Only lines that end after the value are read.
- The sweep's amplitudes were first taken from the integrals over the window without dividing by half its length, so the fitted intercept read -163 dBm while the model's two-tone run read -29.5 dBm. The amplitudes are now scaled by the window.
- ngspice's meas integ quietly shortens a window that runs past the end of the transient, or prints 0 with a window of nan. The sweep script checks each window against the one it asked for.
- The pair at 2.4635 and 2.4835 GHz has no short window of whole cycles of every tone and product, and leakage from a 50 ns window buried the third-order products. The IIP3 sweep takes the shortest window that holds whole cycles of all four frequencies, 2 us for that pair.
- OpenVAF refuses `flow` as a variable name, because it is a keyword of the language. The series current is called branch_current.
- Decks run by hand picked up the osdi that signoff's .spiceinit loads first, so a pre_osdi of another build was ignored and the new parameters came up as unrecognized. Without SPICE_USERINIT_DIR set as signoff sets it, the kit's PSP model was missing instead. Hand runs take a .spiceinit of their own with the kit's models and without the configured model.
- The first saturation fit scanned vsat in 60 steps and landed in a second minimum, where the inner cubic changes sign. The scan has 400 steps.
- The input network fitted on the plain complex difference of S11 left 2 dB of error at the deep match in the band. It is fitted on the logarithm of the ratio of model to transistor reflection.
- A parallel R and C output failed to fit at tt, because inside the LNA the followers show 51 + j1.3 ohm, which is inductive. An inductive output is fitted as R in series with L, and C is never negative, which would make the model unstable with no load.
- At slow_cold the model's 96 ns lag had not settled inside the window in which the final gain was taken, and the wake-up time read 6 ns apart. The wake-up run ends 900 ns after release.
- With rout of 51 ohm the model's intercept fell 0.11 dB at tt, because the cubic fitted on the loaded transistors already holds the switch pairs' own nonlinearity, and the model's source impedance now drives the same switches again. The model stays on the cautious side of the transistors.
- The run queue counted a run as ended when its output pipe closed, but ngspice -o lets go of that pipe as soon as it starts. Each handler then waited inside close for its own run, so the slots of runs that had ended stayed empty behind the longest one (at tt the three AC runs ended within seconds while nothing new started until the 3.5 min wake-up had ended). Each run now goes through sh, whose end of the pipe stays open until ngspice has ended, and the queue prints how long each run took.

### Bench and script failures

- The sensitivity bench first built its step table with `compose ... values`, which reads "0 -30.16f" as a subtraction and drops an entry. It uses `let` on indexed elements.
- signoff shows at most 30 figures on one line of a bench, so the sensitivity record lost its last steps. The bench prints vcas only for the nominal and the two vcas steps.
- The noise split first read the noise vectors by name. The kit's PSP model names two flicker sources the same, so one was dropped and a device's sources no longer added up to its total. It reads by index and sums repeated names.
- The noise split found no M0 on the extraction at first, because signoff's cells file only includes the extracted netlist. It follows includes.
- With RB0 in rppd the noise split found no RB0, because it joined only rsil pieces into chains. It joins rppd pieces too.
- With the low_gain driver in the harness the noise split stopped at its first statement, because it read each statement as a Tcl list and a value in braces before a parenthesis ({vdd*(1 - lg_first)}) is no list. It splits statements into words first, and a test case holds such a source.
- The operating point took gm2 from XM2 alone, which is now the six kept fingers. It sums XM2 and XM2s, the cascode of the high-gain mode.

## Crossed corners

Every row's bench ran once at the crossed corners on the segmented core (`make crossings`, runs/crossings.txt): fast transistors hot at 1.08 V, slow transistors with fast passives at -40 C and 85 C, and fast transistors with slow passives at -40 C and 85 C. Every figure stayed within its row there, the 4.5 dB stretch row of the noise figure included. The lowest gain was 18.3 dB and the worst balance -29.9 dB (nominal), the highest NF 4.21 dB, the slowest supply-current settling 471 ns and common-mode settling 496 ns, and the largest power-down current 0.67 uA. S11 stayed at -13.4 dB or lower in both modes. The ac bench there also gives the low-gain mode: the smallest step was 12.4 dB (fast transistors with slow passives at 85 C) and the worst low-gain balance -24.3 dB (the same at -40 C), before mismatch. The mode-change bench was not run at the crossed corners.
