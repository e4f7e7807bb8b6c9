Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete case, and the plan was changed where it failed. A second reading of the plan added cases 14 to 17. The last column names the run that covers each fix, and signoff/pending lists every run that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - With the summing node at 0.35 V, one sampling capacitor flipped about VM cannot make a down step, because a down bit would need 0.25 V on a plate.
     - serious
     - Cx carries the constant level VM - VSUM and halves, and Cr, whose two reference levels the direction bit swaps, adds the step.
     - codes bench: both zeros, +255, -255 and ``mirror_error_lsb``
   * - 2
     - Cr's select and the hold and reset phases can move on the same clock edge that ends phase 2, so the result depends on the sequencer's output delay.
     - serious
     - wincyc_phases latches the enables in phase 1 and phase 2 and forms every switch phase from a latched enable and a non-overlapped phase. The hold gate opens when phase 2 falls.
     - phase_order_0ns and phase_order_5ns benches, ``early_edges``
   * - 3
     - The model had no injection or pedestal term, so model and transistors would differ by more than 0.5 LSB.
     - serious
     - The model takes a per-cycle offset from a core run at code zero and a pedestal curve from a hold run.
     - agreement bench (model not built yet, listed as pending)
   * - 4
     - Opening the hold gate at 950 ns leaves too little time for a full-scale step, and reading at exactly 1.0 us misses the pedestal.
     - serious
     - The hold gate is closed from the end of the last phase 2 until the 1.0 us edge, and the settle figure is the largest error over the whole hold interval.
     - settle bench
   * - 5
     - A constant-gm bias halves its current at ss_cold, so GBW and slew fall short there and settling adds DNL.
     - serious
     - GBW and slew are held at both slow corners, and the bias devices sit at the input pair's inversion level.
     - stability bench at every corner, step bench at ss_cold (``eta``)
   * - 6
     - The start-up threshold of half the typical current lies above the settled current at ss_cold, and a branch that never releases goes unseen.
     - serious
     - ``time_us`` runs to within 10 % of the same corner's settled current, with no value under 2 uA.
     - startup bench, planted fault that removes the start-up branch
   * - 7
     - Summing-side switch charge spreads by about 1.2 LSB over supply and temperature.
     - serious
     - Small summing-side switches with half-size dummies, and bottom-plate sampling.
     - drift bench, offset mismatch run
   * - 8
     - Offset at 3 sigma had too little margin once systematic offset and sample scatter were counted.
     - serious
     - Input pair and mirror with L of 1 um or more, sigma(Vos) of 0.9 mV or less.
     - amp_offset bench (30 samples), offset row
   * - 9
     - About 440 us of whole-circuit transient per run does not fit CI.
     - serious
     - Benches cut to single passes, and ngspice keeps its truncation tolerance with the sequencer present.
     - CPU seconds per bench in doc/verification.rst
   * - 10
     - Minimum-length gates at VM sit in the dead zone between both thresholds at ss, -40 C and 1.08 V.
     - minor
     - Channels of 0.5 um, whose thresholds are lower. A DC sweep at ss_cold gave a peak of 70 kohm at 0.13 um and 13.5 kohm at 0.5 um for a 2 um gate.
     - on-resistance sweep recorded in doc/failures.rst
   * - 11
     - Closing the hold gate on a full-scale step kicks the summing node to about -0.1 V.
     - minor
     - No change. The settle bench prints the lowest summing-node voltage.
     - settle bench, ``lowest_summing_node_v``
   * - 12
     - The ngspice supply current leaves out the sequencer.
     - minor
     - The flow's power estimate is to be added beside it.
     - sequencer flow (not built yet)
   * - 13
     - Cy's reset switch at 500 ohm puts its loop pole near 265 MHz.
     - minor
     - The budget reads 250 MHz.
     - stability bench, reset and phase-1 configurations
   * - 14
     - With nothing refreshing it, the held output droops by about 1 LSB in 0.35 ms at 125 C.
     - serious
     - The sequencer reconverts the stored code whenever no load is pending, +0 after reset, and a load aborts a refresh at once.
     - sequencer bench (refresh cases), refresh bench at ss_hot (``refresh_error_lsb``)
   * - 15
     - The codes and settle figures compare the circuit with its own end points, so a wrong span or a stuck output scores well.
     - serious
     - Both figures give no value unless vout(+255) - vout(-255) is positive and within 1 % of 597.7 mV.
     - tests of the measurement code, codes and settle benches
   * - 16
     - Settling only full-scale codes hides a last-cycle error that +128 shows at full size.
     - serious
     - The settle benches add +128 after -255 and -128 after +255, at both clock rates.
     - settle and settle_fast benches
   * - 17
     - A supply ramp lifts the bias out of its zero-current state even without a start-up branch.
     - serious
     - The startup bench adds a run that starts in the zero-current state at full supply and reports the longer time.
     - startup bench, planted fault
