Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand at the worst
corner, with real loads and parasitics, and reported only faults that they
could show. A second reading of the plan and the specification added cases
C1 to C3. The table keeps each failing case, its fix, and the run that covers
it now. Where the run is not built yet, the case stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In power-down the follower gates sat at vdd through the drain
       inductors, so each follower stayed on into the LO-high switch and the
       1 Mohm IF return. At fast_hot this drew about 3 uA against the 2 uA row.
     - high
     - The followers are AC-coupled through Cc and biased from vfg, which
       lna_bias pulls to vss in power-down. The budget carries the fixture's
       DC return.
     - Row pd_current (bench pd, LO-high switch on) at every corner. The
       recorded run with both switch gates at vss is ``make record-pd``.
   * - R2
     - With an input Q of 2, vgs of M0 swings 0.4 V at -10 dBm. The signal
       current reaches about six times the branch current, and the cubic term
       of the M0, M2, Cx, M1 chain puts IIP3 near -19 dBm. Cascodes sized at
       1.5 times gm0 sat in weak inversion and made it worse.
     - high
     - Input Q near 1 set with Cex0, M0 and M1 at gm/Id of 8 to 10 per V,
       cascodes out of weak inversion with gm close to gm1, and x0 above the
       saturation voltage of M0 at the top of the fitting sweep.
     - Row iip3 from the model bench at every corner (-3.2 dBm at tt,
       -5.4 dBm at slow_cold, the lowest), whose single-tone core sweep runs
       at every corner, slow_hot and fast_cold among them. Transistor
       two-tone runs on the extracted core, ``make record-two-tone``
       (-3.2 dBm at tt, -5.4 dBm at slow_cold).
   * - R3
     - An input Q of 2 needs Lg near 13 nH, whose loss adds 0.39 to the noise
       factor at slow_hot. NF reached about 4.9 dB against the 5.0 dB row.
     - high
     - Input Q near 1, so Lg and Ls together are about 6.5 nH, and the budget
       is worked at slow_hot with every term.
     - Row nf at every corner, and the contributions at slow_hot in the
       design notes.
   * - R4
     - The dummy Cxd with its far plate on vss put all of Cx on x1, a
       10 degree lag on one branch only. Balance came to -17.7 dB at Cx of
       1 pF at the worst corner.
     - high
     - Cxd has both plates on x1, in Cx's orientation, so it adds only plate
       parasitics, which act in the extracted core.
     - Rows balance and balance_all_corners with 30 mismatch samples on the
       extracted core, and the balance row of the drawn core's configuration.
       The repaired extraction puts 66.3 fF on x0 and 68.9 fF on x1.
   * - R5
     - Plain capacitive coupling from x0 to g1 gave a branch ratio of 0.36 to
       0.46, and resonating Lg1 with g1 gave 45 to 57 degrees of phase error.
     - medium
     - gm1 is brought close to gm2 so that x0 to g1 needs a gain near 1, and
       Lg1 is detuned from the g1 resonance to give the lead. The hand sizing
       and its sensitivities are in the design notes.
     - Row balance with 30 samples at tt, and the project's row
       balance_all_corners with 30 samples at every corner. Every row's bench
       at the crossed corners of transistors and passives, ``make crossings``.
       The planted fault lg1_returned_to_vss fails balance_all_corners
       (-6.1 dB at tt). lg1_takes_lg_value no longer fails it on the repaired
       core (-20.1 dB at slow_cold) and stands in signoff/pending as a
       listed miss.
   * - R6
     - Fast-charge could not reach g0 or vb1, and a timed charging current
       overshoots at one corner and stops short at another. vb1 alone needed
       0.5 to 1.3 us through RB1.
     - high
     - Switches across RB0 and RB1, driven by the one-shot, hold g0 and vb1
       on nbias. No current is boosted, so the pulse has only a minimum
       length of 250 ns at slow_cold.
     - Rows wake_current and wake_cm at every corner, and ``make
       record-wake`` for iref at the pd edge, iref 200 ns late, and pd
       asserted again mid-pulse.
   * - R7
     - Cutting the iref path in power-down left the reference current
       nowhere to go, so the pin charged toward 50 V through 1 Mohm or
       clamped above vdd.
     - medium
     - The iref input diode stays connected in power-down, and only the
       mirror outputs are cut.
     - Bench wakeup prints iref_pin_v before release.
   * - R8
     - Fitting the cubic term at -10 dBm fits clipping, since M0 cuts off for
       part of each cycle at slow_cold.
     - medium
     - The single-tone sweep runs from -35 to -20 dBm, and the model bench
       prints the residual of its cubic fit.
     - Model bench at every corner in the sign-off run. The residual of the
       cubic fit is 0.11% to 0.61% of the gain change at the top of the
       sweep (model.cubic_residual_pct, highest at slow_cold).
   * - C1
     - The cubic term fitted from the gain magnitude alone sees only
       k cos(phi) of a complex cubic coefficient k e^(j phi). At phi of
       70 degrees the model's IIP3 reads 4.7 dB high, so -11.7 dBm passes as
       -7 dBm.
     - high
     - The model bench fits the complex fundamental of vdm, phase included,
       and sets a3 from the magnitude of the complex cubic coefficient. The
       result is compared with the recorded transistor two-tone runs.
     - Row iip3 through the model bench, and the fit's tests
       (tests/model_fit.tcl, a cubic term at 70 degrees). The model's
       intercept lies within 0.1 dB of the transistor two-tone record at tt
       and slow_cold. The fitted phase of the cubic term is within 10
       degrees of compression at every corner.
   * - C2
     - The model's fixed 50 ohm input gives its pin half the source EMF. A
       real input at S11 of -10 dB can see 2.4 dB more, so a cubic fitted
       against v(rfin) moves IIP3 by that much.
     - medium
     - The cubic coefficient relative to a1 is fitted against half the
       source EMF (available power), and the model bench states that
       reference.
     - Row iip3 through the model bench, which refers both the gain and the
       cubic term to half the source EMF, and the fit's test of a known
       cubic (tests/model_fit.tcl).
   * - C3
     - The extracted M0 and M1 come from the plain generator and lose
       rfmode=1, so the extracted noise figure omits the gate resistance. At
       slow_hot 5 ohm adds 0.12 to the noise factor, and 4.9 dB extracted is
       5.07 dB real.
     - high
     - Magic extracts each finger as its own instance, which keeps rfmode=1
       but drops most of the gate resistance. ``make extract`` merges the
       fingers back into the schematic's devices with ng=32 and rfmode=1,
       and both configurations simulate that netlist.
     - Row nf on the extracted core (4.72 dB at slow_hot, against 4.46 dB on
       the schematic), the merge's own tests (tests/merge_fingers.tcl), and
       the noise split, ``make noise-split``.

Review of the first transistor cut
==================================

The landed schematic was read as a designer reads it at a design review:
the cell netlists, every bench, the pending list and the recorded runs,
with fresh runs of the operating point, the bias nodes after release, the
gain with the mixer LO running, strong tones, 150 fF of pad load at rfin,
and tt at 1.08 V and 85 C. Every row held in those runs. The cases below are
repairs that the drawn core needed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Cvb1 (10,000 um2) and Cdec (6,724 um2) were single MIM devices,
       larger than the 5,625 um2 that MIM.g allows. The drawn core could
       not pass DRC with them, and a split drawn only in the layout would
       fail LVS.
     - high
     - Cvb1 is four devices of 50 um by 50 um and Cdec two of 58 um by
       58 um, in the schematic and in the layout alike.
     - DRC and LVS of the drawn core (``signoff run signoff/velqa_core.toml``).
   * - D2
     - Ld0 and Ld1 were 27 nH at Q of 10. A spiral of that value is several
       hundred micrometres across, with turn and substrate capacitance that
       the lumped model leaves out, so the integrator could not draw it at
       that Q.
     - medium
     - Ld0 and Ld1 are 15 nH. The de-Q resistors still set the gain, which
       drops by about 0.5 dB. The datasheet lists the inductors with value
       and Q.
     - Rows gain, nf and balance at every corner in the sign-off run (16.8 dB,
       4.72 dB and -26.3 dB at the worst corners on the extracted core).
   * - D3
     - The balance sensitivities in the design notes came from block
       testbenches that were not kept, so they could not be rerun against
       the extracted core.
     - medium
     - The sensitivity sweep is a recorded make target on the whole LNA,
       and the table in the design notes is taken from it.
     - ``make sensitivity`` (runs/sensitivity.txt).
   * - D4
     - NF at slow_hot was 4.38 dB, the thinnest margin of the design. M0's
       gate resistance alone is 0.18 of noise factor, and an extraction
       without rfmode=1 would drop it from the figure (case C3).
     - high
     - M0 to M3 are drawn with 3 um fingers contacted at both ends, the
       extracted devices keep rfmode=1, and the noise split at slow_hot on
       the extracted core is recorded.
     - Row nf on the extracted core, and ``make noise-split``
       (runs/noise_split.txt), with M0's gate resistance at 0.22 of noise
       factor at slow_hot.
   * - D5
     - At slow_cold M0 sits at a drain-source voltage of 0.24 V while M2
       has 0.77 V, and the branch current moves 1.5 mA per volt of vcas.
       The x0 headroom rule of case R2 is met by a small margin.
     - medium
     - No change to the circuit. The model bench is to print the lowest
       drain-source voltage of M0 at the top of its sweep at every corner.
     - ``make record-op`` gives the quiescent margin at every corner on the
       extracted core (0.25 V against a saturation voltage of 0.18 V at
       slow_cold). The model bench prints the lowest drain-source voltage
       of M0 at -20 dBm at every corner (model.m0_vds_min_v, 0.187 V at
       slow_cold, where the gain is 0.29 dB below its value at -35 dBm).

Review of the plan for the drawn core and the model
===================================================

The plan for the drawn core and the model was read against the specification,
the cases above, the landed project and the sign-off command's help. Each case
was checked against the files it cites.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Once lna_core is simulated from its extraction, a patch to
       cells/lna_core.sp no longer reaches the netlist, so the planted Cxd
       fault would stop moving balance and the faults check would fail.
     - high
     - Circuit faults go in cells that stay schematic. Two planted circuit
       faults in cells/lna.sp give Lg1 the value of Lg and return Lg1 to vss,
       and a third draws the vbf diode of lna_bias ten times wide. The Cxd slip becomes the
       layout fault.
     - Faults check of both configurations. The vbf fault is caught by row
       iip3 at every corner (-15.7 dBm at tt).
   * - P2
     - Layout slips that LVS cannot see (Cxd turned over, an open guard
       ring) escape every check, and a patch to the layout script without a
       build step leaves the old layout in build/.
     - high
     - The layout fault opens x1 between M1 and M3, which LVS compares, and
       its entry rebuilds the core with ``make layout``.
     - Faults check of the drawn core's configuration.
   * - P3
     - Extracted devices are renumbered, and RF devices are simulated finger
       by finger, so a bench cannot probe M0 by name on the extraction.
     - medium
     - Benches probe labelled nets only (x0, x1, g0 and the ports), and the
       model bench is to take M0's drain-source voltage from x0 and s0. The
       merged extraction also gives M0 to M3 back their schematic names.
     - Model bench at every corner, which takes v(x0) - v(s0) over the
       sweep's top run.
   * - P4
     - The specification asks for scripts in Tcl, and a layout measurement
       in another language would ease that.
     - medium
     - The rule measurement reads the flattened core as CIF in plain Tcl.
     - The measurement's own tests (tests/rules.tcl).
   * - P5
     - lna_bias and lna_follower stay schematic but had no estimated wire
       loads, and rows on a mix of extracted core and schematic cells would
       be called extracted.
     - medium
     - While schematic, both cells carried estimated wire loads, and the
       figures were called the extracted core with schematic bias and
       followers. Both are now drawn, have lost their wire loads and are
       simulated from their extractions.
     - Every row of the sign-off run.

Review of the drawn core with wiring resistance
===============================================

The signed-off core was extracted a second time with wiring resistance as
well as capacitance, and each wiring network was solved from its label to
the fingers it feeds. The plan for the second release was read against the
same figures. The cases below are the repairs that the core needed so that
its capacitance-only sign-off stands for the drawn silicon.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The gates of M0 were lifted to Cex0 through one stack of 9 cuts a
       level (4 on TopVia1), and the gate rails were fed from one end. With
       about 5 ohm from the g0 node to the 32 gates, similar on g1, and
       1.7 ohm on each source, the noise figure at slow_hot rose 0.18 dB
       above the signed figure and balance at tt lost 3 dB.
     - high
     - Every gate rail of M0 and M1 climbs to a TopMetal1 plate through cut
       rows along its whole length, the source bars leave at both ends, and
       the s0 and s1 routes to the pins are 9.5 um wide. The RF model's own
       gate resistance is kept on the merged devices.
     - ``make record-rc`` (runs/rc_extraction.txt): 0.90 ohm to the gates
       of M0 and 1.07 ohm to those of M1 (budget 1 ohm), 1.44 ohm and
       1.41 ohm on the sources (budget 0.5 ohm). The rc noise figure at
       slow_hot is 0.11 dB above the capacitance-only one (budget 0.05 dB).
       The source, g1 and difference misses stand in the pending list.
   * - L2
     - vcas reached each cascode gate rail through single Via2 and Via3
       cuts from one side of the core, 36.6 ohm to M2 and 26.8 ohm to M3.
       One open cut would have left a cascode gate floating.
     - high
     - vcas runs on TopMetal2 from its pin to the axis and from there to a
       bus over both cascode rows, which drops through TopVia2 and TopVia1
       rows to the upper gate rails. Cvcas joins the same feed.
     - ``make record-rc``: 2.48 ohm to the gates of M2 and of M3, equal to
       0.1% (budget 3 ohm, equal within 10%).
   * - L3
     - The Metal3 drain and source bars carried the whole branch current in
       1.165 um, 2.4 mA per um at fast_hot against the 1 mA per um used as
       the limit for thin metal.
     - medium
     - Every drain and source bar is doubled on Metal4 with a Via3 row and
       leaves at both ends, and the links, exits and routes that carry a
       branch are sized for its share.
     - The path budgets in the design notes ('Layout repairs'), with
       0.95 mA per um on the narrowest branch metal at fast_hot.
   * - L4
     - MB, which sets the branch current through a ratio of 32, was a lone
       finger in its own ring with both diffusions as end stripes, while
       the fingers of M0 that it mirrors are interior fingers of a row.
     - medium
     - MB is the middle finger of a three-finger row of 3 um fingers at the
       pitch of the RF rows, between two dummies with drain and source
       shorted, in the orientation of M0. The dummies are in the schematic.
     - LVS of the drawn core and ``make record-op`` (runs/op_point.txt).
   * - Q4
     - A 1.165 um bar doubled on a second metal still carries 1.22 mA per um
       at fast_hot when its branch leaves at one end, as the s0 bar did.
     - medium
     - The s0 and s1 bars also leave at their inner ends, down to a
       TopMetal1 return under the rows, so no bar carries more than half its
       branch.
     - The path budgets in the design notes ('Layout repairs').
   * - Q2
     - The fault that moves a model figure drew the vbf diode wide in
       cells/lna_bias.sp. Once the bias is simulated from its own
       extraction, no simulated netlist holds that file, so the faults
       check would fail. The corners of the block configurations were not
       in the lock either.
     - high
     - The slip is drawn in layout/lna_bias.tcl and in the schematic alike
       (ten 1 um fingers in place of one), so LVS still matches, and its
       fault entry rebuilds and extracts every block with
       ``make layout extract``. The block configurations include the locked
       signoff/velqa_blocks.limits.toml.
     - Faults check of signoff/velqa.toml, where row iip3 catches the slip
       at every corner.

Review of the model in a system simulation
==========================================

The signed-off model was driven as a radio team drives it in a system
simulation, outside the fixture it was fitted in, and compared with the
transistors at the same corner. Each case below has the run that now covers
it. The model bench rows hold at every corner, the blocker rows at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The cubic acted on the pin voltage before any filtering, and the pin
       was 50 ohm at every frequency. A -10 dBm blocker at 0.9 or 5.5 GHz
       cut the model's gain 6.7 dB against 1.5 and 0.13 dB for the
       transistors, and out of the band its gain read up to 15 dB high (at
       6 GHz).
     - high
     - An input network (shunt cpin, series rin, lin and cin) fitted to the
       transistors' S11 from 0.5 to 6 GHz, with the nonlinearity driven by
       the voltage across cin, and the output resonance fitted over the
       same range at low weight.
     - Rows model_s11_band and model_s11_wide (model bench, every corner),
       model_blocker_low and model_blocker_high (fidelity bench, tt). The
       0.9 GHz blocker still costs the model 2.3 dB more than the
       transistors and stands in the pending list; 5.5 GHz is within
       0.02 dB.
   * - M2
     - The enable was one 100 ns lag set by hand, so the model had gain
       40 to 90 ns after release while the transistors had none, and it woke
       without a reference current.
     - high
     - A dead time and a lag fitted at each corner from a transistor
       wake-up run with a small tone, and an enable that needs at least
       25 uA into iref.
     - Row model_wake (fidelity bench, every corner): the time to come within
       1 dB of the final gain agrees within 5 ns.
   * - M3
     - rout was 1 ohm, so the model's gain read high into any load other
       than the fitted one.
     - medium
     - The output impedance and the open-output gain from a second load,
       with rout and lout (or cout) fitted to it and the resonance fitted to
       the open-output gain. Inside the LNA the followers show about
       51 + j1 ohm.
     - Row model_load (fidelity bench, every corner): at most 0.05 dB with two
       switch pairs on each output.
   * - M4
     - The input was DC-coupled into the cubic, so a DC level on rfin
       compressed or clipped the model while the transistors' pin is
       DC-blocked.
     - medium
     - The series cin blocks DC at the pin, and a 100 ns high-pass takes
       any DC off the nonlinearity's input.
     - Gain at 2.44 GHz unchanged with 0, 0.15 and 0.5 V on rfin (model
       deck run once by hand at tt, not repeated in CI).
   * - M5
     - The cubic was fitted from -35 to -20 dBm and clipped hard beyond its
       turning point, so the model was 0.5 dB off at -5 dBm.
     - medium
     - A saturation vsat tanh(u/vsat) that keeps a3 from the low tones, with
       vsat fitted to tones at -10 and -5 dBm. A card with a3 at or below
       zero still saturates.
     - Row model_strong (fidelity bench, tt). The one-parameter
       saturation leaves 0.28 dB at tt against the 0.2 dB row, which stands
       in the pending list.
   * - Q5
     - The model bench ran its transistor tones one after another and the
       iip3 fault reruns it at every corner, so adding strong tones,
       blockers, a second load and a wake-up fit to it would take CI far
       past its time.
     - medium
     - The bench runs its transistor decks side by side, at most four at
       once, and the blocker transients run in a second bench at tt only,
       which fits its own card.
     - CI time of the clean-clone run.

Review of the gain-step plan and of the last landing
====================================================

The landed repairs, drawn bias and followers and second model were read as
at a design review, and the plan of the gain-step mode was read against
them, with the segmented cascode simulated on the schematic blocks and the
extracted wiring. Each case below has the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - CI ran 28 min 45 s against its 25 minutes. The fault that moves the
       model reruns the model bench at every corner, and that bench also
       ran the second load, the wake-up and the strong tones: 838 s of
       faults, before the rows of the gain-step mode.
     - high
     - The model bench keeps what iip3 and model_gain need. The second
       load, the wake-up and the strong tones, with their fits and rows,
       moved to the fidelity bench, which writes its own part of the card.
       The tones take a 2 ps step. The two balance rows of the modes share
       the ac bench's samples.
     - CI time of the clean-clone run, and the faults check of
       signoff/velqa.toml (392 s at a 1 ps step in the first run of the
       gain-step mode).
   * - W2
     - velqa could not reach SIGNOFF PASS while the slip of Lg1 drawn at
       Lg's 8 nH left balance at -20.1 dB, just inside the -20 dB row,
       although the design gives -27.5 dB.
     - medium
     - The slip stays. Row balance_margin holds the plan's worst-corner
       budget of -24 dB with 30 samples at every corner, and the fault is
       aimed at it.
     - Faults check of signoff/velqa.toml: the slip gives -21.0 to
       -22.7 dB before mismatch on the segmented core and is caught.
   * - W4
     - The pending list said that Magic's rc extraction gives no credit for
       doubled metal, so the s0 and s1 figures are upper bounds, and nothing
       showed how far.
     - low
     - A hand estimate of the s0 path in the design notes, by layer and cut,
       and the pending reason made to agree with it.
     - The design notes ('Layout repairs').
   * - G1
     - With the dump drains on an AC ground, outp over -outn changed by 15 to
       17% and 5 to 6 degrees between the modes, so low-gain balance was
       -19.8 dB at slow_cold before mismatch, and retuning Lg1 only split
       the error between the modes.
     - high
     - Each dump node returns to the decoupled vdd through 150 ohm of rsil
       on its own metal, with 6 kept, 26 switched and 26 dump fingers, and
       Lg1 retuned for both modes (5.5 nH).
     - Rows balance_low_gain (-22.4 dB worst of 30 samples a corner),
       balance_all_corners and balance_margin (-27.7 dB), and gain_step
       (12.8 dB at its lowest).
   * - G2
     - Segment gates behind lna_step's PMOS outputs, one net a side with no
       bypass, cost high-gain balance (-20.5 dB at tt) and 0.17 dB of noise
       figure at slow_hot, while a bypass big enough for the vcas budget
       would pull vcas down by 0.84 V when switched.
     - high
     - One net a segment kind, shared by M2's and M3's groups and joined on
       the axis inside the core, with lna_step at the joint and the 3 ohm
       budget from the joint. No bypass on the segment nets.
     - Rows balance_margin and nf (4.24 dB at slow_hot), and
       ``make record-rc`` for the path figures.
   * - Q1
     - Three segments in four into vdd gave 12.04 dB of step at best against
       a 12 dB row, with the dump current through vdd metal shared with RD
       and Ld.
     - high
     - 6 kept and 26 switched fingers, and the dump current on its own metal
       to the decoupling.
     - Row gain_step at every corner.
   * - Q3
     - Segments that share their nets would stop the finger merge, which
       tells RF devices apart by their nets.
     - high
     - One RF instance a switching group, each with its own nets.
     - ``make extract`` (the merge finds XM2, XM2s, XM2d and their mirrors)
       and tests/merge_fingers.tcl.
   * - S1
     - 0.2 nH in each vdd and vss connection resonates with the core's
       10 pF of decoupling near the band, costing noise figure.
     - medium
     - The datasheet states the supply and ground its figures assume.
     - The datasheet ('Operating conditions').
