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
     - Transistor two-tone runs on the schematic, ``make record-two-tone``
       (-3.8 dBm at tt, -5.9 dBm at slow_cold). The iip3 row, the core sweeps
       at slow_hot and fast_cold and the extracted two-tone run come with the
       model and the layout and are pending.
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
     - Rows balance and balance_all_corners with 30 mismatch samples, and the
       planted fault cxd_top_plate_to_vss, which fails balance_all_corners
       (-17.9 dB at slow_cold).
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
     - Pending with the model.
   * - C1
     - The cubic term fitted from the gain magnitude alone sees only
       k cos(phi) of a complex cubic coefficient k e^(j phi). At phi of
       70 degrees the model's IIP3 reads 4.7 dB high, so -11.7 dBm passes as
       -7 dBm.
     - high
     - The model bench fits the complex fundamental of vdm, phase included,
       and sets a3 from the magnitude of the complex cubic coefficient. The
       result is compared with the recorded transistor two-tone runs.
     - Pending with the model (row iip3).
   * - C2
     - The model's fixed 50 ohm input gives its pin half the source EMF. A
       real input at S11 of -10 dB can see 2.4 dB more, so a cubic fitted
       against v(rfin) moves IIP3 by that much.
     - medium
     - The cubic coefficient relative to a1 is fitted against half the
       source EMF (available power), and the model bench states that
       reference.
     - Pending with the model (row iip3).
   * - C3
     - The extracted M0 and M1 come from the plain generator and lose
       rfmode=1, so the extracted noise figure omits the gate resistance. At
       slow_hot 5 ohm adds 0.12 to the noise factor, and 4.9 dB extracted is
       5.07 dB real.
     - high
     - The extracted core must keep rfmode=1 and the finger count on M0 and
       M1. If it cannot, the noise row is also run on the schematic RF
       devices with wire loads, and the worse figure is held to the limit.
     - Pending with the drawn core. Until then the nf row runs on the
       schematic with rfmode=1.
