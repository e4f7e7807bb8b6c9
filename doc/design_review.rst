Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete case, and the plan was changed where it failed. A second reading of the plan added cases 14 to 17, the review of the first landing and of the revised plan added cases 18 to 30, the review of the built converter and of the plan's revision for margin added cases 31 to 49, the review of the two-gate hold added cases 50 to 56, and a review of the settling reading added case 57. Cases 32, 42 and 49 (the halving factor) and 44, 45 and 47 (the fast mode) have their fixes planned and are not built yet; their rows say so. The last column names the run that covers each fix, and signoff/pending lists every row that is not met.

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
     - Each enable changes only while the phases it gates are closed: the sequencer registers ``up`` on the falling edge and the other enables on the rising edge, and wincyc_phases delays each enable by a further 3 to 4 ns through an rppd and cap_cmim stage. Every switch phase is an enable gated with a non-overlapped phase, with no latch.
     - phases bench on wincyc_phases alone at every corner with the enables 0 and 5 ns after their edges (``order_faults``); codes bench ``mirror_error_lsb``
   * - 3
     - The model had no injection or pedestal term, so model and transistors would differ by more than 0.5 LSB.
     - serious
     - The model takes a per-cycle offset from a core run at code zero and a pedestal curve from a hold run. The agreement bench then showed the offset depends on the level each cycle ends at, so c(v) and the pedestal now come from conversions of +0, -255 and +255 (doc/failures.rst).
     - agreement bench at tt, 0.22 LSB; model tests of a known offset and unequal pedestals (tests/test_model.py)
   * - 4
     - Opening the hold gate at 950 ns leaves too little time for a full-scale step, and reading at exactly 1.0 us misses the pedestal.
     - serious
     - The hold gate closes after the last phase 2 and opens about 30 ns after the hold cycle's falling edge (finding 18), and the settle figure is the largest error over the whole hold interval from 1.0 us.
     - settle bench; phases bench (``hold_open_ns``)
   * - 5
     - A constant-gm bias halves its current at ss_cold, so GBW and slew fall short there and settling adds DNL.
     - serious
     - The bias devices sit at the input pair's inversion level, and GBW holds at both slow corners (phase-2 residual 1.6e-4 and 2.7e-4 against 8e-4). The step bench's 20 to 80 % rate into the closed hold gate reads 23 to 26 V/us there, under the plan's 40 V/us; that figure includes the hold path's own settling, and the tracking it serves is met at ss_cold and ss_hot (doc/verification.rst).
     - stability bench at every corner, step bench at ss_cold and ss_hot (``eta``, ``slew_v_per_us``), settle bench ``tracking_lsb``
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
     - The flow's power estimate stands beside it in the datasheet, labelled as an estimate.
     - sequencer_flow bench (power_uw), doc/datasheet.rst
   * - 13
     - Cy's reset switch at 500 ohm puts its loop pole near 265 MHz.
     - minor
     - The budget reads 250 MHz.
     - stability bench, reset and phase-1 configurations
   * - 14
     - With nothing refreshing it, the held output droops by about 1 LSB in 0.35 ms at 125 C.
     - serious
     - The sequencer reconverts the stored code whenever no load is pending, +0 after reset, and a load aborts a refresh at once.
     - sequencer bench (refresh cases), settle bench at ss_hot and ff_hot (``refresh_error_lsb``)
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
   * - 18
     - With the gate opening at 950 ns, 45 ns of tracking is too short at the slow corners for a full-scale step, and the first cut's gate opened 1.5 to 2.4 ns after 1.0 us, where its spike was the whole settling error.
     - serious
     - ``ph`` opens on the hold cycle's falling clock edge delayed by an rppd and cap_cmim stage (67 kohm, 600 fF), 973 to 987 ns after the load edge over the four corners, so the hold tracks for about 70 ns and is quiet for 13 ns or more before 1.0 us.
     - phases bench rows ``hold_opens_late_enough`` and ``hold_opens_early_enough`` at every corner and both sequencer delays; settle bench at every corner; ``tracking_lsb`` of the settle bench on the -255 to +255 step at ss_cold and ss_hot
   * - 19
     - A series resistor after the hold would cost tracking time and still pass the pedestal that each refresh removes and restores.
     - serious
     - No series resistor. ``ph`` and ``phb`` come from equal inverters through 45 kohm, and the dummies on vout turn on with the gate's opening and turn off 2 ns after its closing, so their charge goes into the amplifier's output rather than the open vout. The dummy widths are set from a pedestal run at three output levels. The refresh row (1.36 LSB at ss_hot) and the pedestal at ff_cold and 0.25 V (-0.54 mV) and at ss_hot and 0.85 V (+0.30 mV) stay unmet, listed in signoff/pending with their attempts in doc/attempts/.
     - settle bench at ss_hot and ff_hot (``refresh_error_lsb``); pedestal bench at 0.25, 0.55 and 0.85 V (``pedestal_mv``, ``refresh_spike_mv``)
   * - 20
     - The bench list at the first cut's cost comes to about 1.65 times the CI budget.
     - serious
     - The phase generator has no latches and no delay cells (rppd and cap_cmim stages set its dead times and hold delay), the bridges drive the generator and the pins directly, and phase order is judged on the generator alone. The whole run of CI on a clean clone took 1175 s on 8 cores, with 7659 CPU s in its benches.
     - CPU table of the full run in doc/verification.rst
   * - 21
     - rst_n falling inside the hold window cleared the hold enable through a transparent latch and left a partial output.
     - serious
     - rst_n passes a two-flop synchroniser and acts on a cycle boundary, so a hold in progress completes; after reset the sequencer converts +0 once with busy high.
     - sequencer bench (rst_n in each cycle); reset_hold bench on the whole circuit
   * - 22
     - The drift bench read -255 right after +255, so its spread held hold settling as well as drift.
     - serious
     - Codes run +0, +255, +0, -255, so no step exceeds half scale, and each point prints its own supply and temperature readings.
     - drift bench
   * - 23
     - A write accepted while busy reaches vout up to 1.95 us later, a held load would convert twice, and busy cannot fall at the gate's opening.
     - minor
     - Writes while busy are kept, a write of the running code is not kept again, and busy falls on the edge that ends the hold cycle.
     - sequencer bench
   * - 24
     - settle cannot use the span check of the codes bench, because benches share no results.
     - minor
     - settle checks the span of its own 5 MHz references.
     - settle bench, measurement tests
   * - 25
     - The kit's LU.b deck flags only N+ areas with no part near a tie, so a dropped tie proves nothing of the project's own script.
     - minor
     - The project's rule script measures every part of every N+ area, and its tests include a strip whose far end is beyond 20 um.
     - tests/test_rules.py; layout fault that moves the core's substrate tie (``layout_rules`` row)
   * - 26
     - The MIM units' Metal5 bottom plates are wide lines, so 0.6 um applies between plates of different nets.
     - minor
     - The capacitor array leaves 0.6 um between plates of different nets.
     - DRC and the ``layout_rules`` row in the core's analog configuration
   * - 27
     - Latches, gates, drivers and enable buffers of the first generator alone would hold the whole circuit near 60 CPU s per microsecond.
     - serious
     - The generator has about 100 MOS without latches or buffers, and the whole circuit measured 18 to 26 CPU s per simulated microsecond in the whole run of CI.
     - CPU table per bench and corner
   * - 28
     - Offset and drift on an analog path with bench-made phases would miss how the generator's timing moves with supply and temperature.
     - serious
     - No partition: offset and drift run on the whole circuit with the generator and sequencer.
     - offset and drift benches
   * - 29
     - Nothing counted a ``p1`` or ``pr`` fall before the early phase it must follow, and the endpoint line hides the shift this causes.
     - serious
     - The phases bench counts bottom-plate order at every corner, and a row holds the codes bench's ``offset_mv`` within 10 mV at every corner.
     - phases bench ``order_faults``; ``codes_offset`` row
   * - 30
     - The bench's supply is ideal, so no run shows the logic's current coupling into the amplifier.
     - minor
     - The supply bench feeds vdd through 1 nH and 2 ohm (a bond wire and the supply grid) with 20 pF at the pin, and prints the ripple at the pin and two held outputs beside the supply current.
     - supply bench (``vdd_ripple_mv``, ``v_m128``, ``v_p64``)
   * - 31
     - At ff, 1.32 V and 125 C the held output leaked away between refreshes (settle 1.42 LSB at -255, refresh 4.84 LSB): 3.9 nA of gate current from the NMOS dummy held on through the hold, and about 1 nA from the n-well of each 8 um PMOS.
     - serious
     - A fifth corner, ff_hot, from the locked limits. The hold has no device on at vout through the hold and no dummies; its PMOS wells sit on vmp, which cuts their junction leakage to 0.07 nA per um, and the refresh row runs at ss_hot and ff_hot.
     - settle, codes and refresh at ff_hot: settle 0.24 LSB and codes 0.30 LSB at ff_hot, refresh 0.29 LSB at ff_hot, in the CI run named in README
   * - 32
     - DNL at ss_cold met only with Cx units 0.16 % longer than Cy's.
     - serious
     - Not built yet: equal units with the halving factor's budget are the next piece of work.
     - none yet; the trim stands (core_ratio row)
   * - 33
     - Four attempts at the hold pedestal and refresh changed only the dummies; at 0.25 V the gate's NMOS carried all the channel charge, and one resistor set both gate edges.
     - serious
     - Two gates. A wide gate (8 um, 0.5 um NMOS for the mid range, 5 um, 0.13 um PMOS, 1.5 kohm of rppd in series) closes only in a conversion that a write started; it opened about 6 ns after the hold cycle's falling clk edge, and since finding 50 opens 3 to 24 ns after it, on a bias-current ramp. A narrow minimum-length gate opens 970 to 990 ns after the load edge and returns the wide gate's charge to o. A refresh closes the narrow gate alone, after the falling edge. Each gate closes on a slower edge than it opens.
     - pedestal bench at five corners and three levels, after a write and in a refresh: -0.14 to +0.19 mV after a write and -0.06 to +0.19 mV in a refresh, read before finding 52 against the tracked level when the narrow gate opened; refresh at ss_hot and ff_hot: 0.13 and 0.29 LSB then. With the wide gate of finding 50 and the hold timing of finding 57, the rows read as row 52 gives, and the refresh row 0.21 and 0.33 LSB (doc/attempts/refresh_hold_5.rst to _8.rst)
   * - 34
     - The phase-order measurement counted a follower edge only within 10 ns of its reference, and a missing second hold window passed.
     - serious
     - Each follower's high interval is paired with the reference interval it overlaps, and every window that the run's own stimulus asks for must be present. The bench also ran its 5 ns sequencer delay at 0 ns, since its deck set the delay after signoff's header; it no longer does.
     - tests/test_phase_order.py; phases bench at five corners and both delays: no fault, openings 973.5 to 987.7 ns
   * - 35
     - README's table mixed two runs.
     - minor
     - README and the datasheet take their figures from one named run.
     - the clean-clone CI run named in both
   * - 36
     - The crossing at ss_cold with fast passives gave a pedestal of +0.40 mV.
     - minor
     - The new hold was run at that crossing.
     - make crossing: +0.01 to +0.15 mV at ss_cold with fast passives (doc/verification.rst, Crossing runs)
   * - 37
     - The layout-rule tests skipped silently without klayout.db.
     - minor
     - tests/test_rules.py imports it plainly.
     - tests
   * - 38
     - No drift point showed that its temperature took effect, and the supply figure echoed the source.
     - minor
     - Each point reads vdd at the pin after 2 ohm of grid and senses its temperature from a current into the kit's Rparasitic; the bench fails when a reading is off its point by over 1 % or 1 C.
     - drift bench; tests of the check in both directions
   * - 39
     - A bare nan in a waveform passed.
     - minor
     - Non-finite samples fail when a table is read.
     - tests/test_measure.py
   * - 40
     - The planted Cx fault was described in three ways.
     - minor
     - One description, the INL row, which the fault's command runs at tt.
     - the fault's run in the CI run
   * - 41
     - A first conversion after power-up was held 0.27 mV above the same code converted next.
     - minor
     - The first hold takes vout up from 0 V, the largest step it ever tracks, and the amplifier slews slowest at ss_cold. The datasheet states the first conversion's error, and a row holds it to the settling limit.
     - first_conversion bench at ss_cold: 0.28 LSB
   * - 42
     - With equal units DNL at ss_cold still came to about 0.52 LSB.
     - serious
     - Not built yet (the halving factor's budget).
     - none yet
   * - 43
     - A droop budget of 0.1 LSB allowed 0.38 nA, against about 1 nA from the 8 um PMOS gate alone.
     - serious
     - Droop budget of 0.2 LSB at every code at ff_hot; the PMOS width is set for leakage and tracking together (7.5 um on a vmp well, about 0.55 nA at 0.25 V).
     - settle and refresh at ff_hot: settle 0.24 LSB and refresh 0.29 LSB at ff_hot
   * - 44
     - The fast mode's 20 ns phase 2 needs about twice the current.
     - serious
     - Not built yet (the fast mode).
     - none yet
   * - 45
     - fast taken only with a write leaves refreshes and the +0 after reset at the 10 MHz hold delay.
     - serious
     - Not built yet (the fast mode).
     - none yet
   * - 46
     - Thirty minutes on 8 cores held about 10,700 CPU s, not 14,000.
     - serious
     - The pedestal bench was shortened from 1.65 to 1.07 us, and the planted Cx fault runs the model at tt alone instead of re-running its row at every corner.
     - CPU table of the CI run: see the run record; the planted Cx fault's run costs one model run instead of five
   * - 47
     - An RC stage spreads by about 1.6 over the corners.
     - minor
     - Not built yet (the fast mode).
     - none yet
   * - 48
     - vout overshot a full-scale step while the gate tracked (51 mV at tt, 104 mV at ff_cold).
     - serious
     - The 1.5 kohm in series with the wide gate sets that path's resistance at the fast corners, and the gates close on edges of 4 to 8 ns. A project row holds the overshoot under 10 % of every step of 0.1 V or more between written codes.
     - settle bench at every corner (``overshoot_pct``): 3.3 to 5.8 % at tt, ss_hot and ss_cold, 11.9 % at ff_cold and 10.3 % at ff_hot, open in signoff/pending
   * - 49
     - Phase 2 at ss_cold settles with about 30 to 37 MHz of loop bandwidth.
     - serious
     - Not built yet (the halving factor's budget).
     - none yet
   * - 50
     - At ss_cold a held code depended on the code before it: +0 held 1.49 LSB apart after +255 and after -255, because the wide gate opened before o and vout had settled and the narrow gate, about 250 kohm in the mid range there, corrected neither that nor the wide gate's charge.
     - serious
     - The wide gate opens when a copy of the bias current, with a PMOS on VM beside it, started at the hold cycle's falling clk edge, charges a capacitor to an NMOS threshold: about 24 ns after the edge at ss_cold, once o has settled, and 3 ns at the fast corners, where o rings after the wide gate opens and the narrow gate tracks 25 to 29 ns longer. Attempts and the variants tried are in doc/failures.rst.
     - settle bench at every corner, ``history_lsb``: 0.005 to 0.139 LSB, the worst at ss_hot (clean-clone run of 71013aa, extracted core and amplifier)
   * - 51
     - No settle step ended in the mid range, and the tracking row read only the step ending at 0.85 V.
     - serious
     - The settle bench steps from +255 and from -255 into +0, +31, +128 and -128, its references are the same codes converted after themselves at 10 MHz, and ``tracking_lsb`` reads the steps into VM as well.
     - settle bench, ``error_lsb`` 0.165 to 0.244 LSB over the five corners, read against the refreshed value; ``tracking_lsb`` 0.102 and 0.139 LSB at ss_cold and ss_hot
   * - 52
     - The pedestal rows took the tracked level when the narrow gate opened, so the wide gate's charge cancelled out of both readings.
     - serious
     - The pedestal bench reads the held vout after a write and after a refresh against o 1 ns before the refresh's narrow gate stops conducting, when o has recovered from the clock edge and no wide gate acts, so the charge of both gates left on vout counts; an earlier reading, o before the wide gate stops, read o's transient once that gate stopped within 3 ns of the clock edge. The model's conversion deck reads o before the first gate stops, where its h(v) and p(v) add.
     - pedestal bench at every corner and level: -0.65 mV at ss_cold and 0.55 V after a write and -0.64 mV in a refresh, +0.33 mV at ff_hot and 0.85 V after a write, open in signoff/pending with doc/attempts/hold_pedestal_5.rst to _8.rst
   * - 53
     - The first_conversion row converted +127 alone, while +0 straight after power-up was held 0.53 LSB above the -0 that followed it at ss_cold.
     - serious
     - The row takes the worst of +0, -255 and +255, each written straight after its own power-up; the datasheet states the figure.
     - first_conversion bench at ss_cold: 0.19 LSB at +0, the worst of the three
   * - 54
     - The phases bench neither saved nor read phw and stopped before the refresh's hold cycle.
     - serious
     - The bench runs through a refresh, and the order check applies the narrow gate's rules to phw and counts every missing or misplaced hold gate window, the wide gate's expected only with busy high.
     - phases bench at every corner (``order_faults``); tests of an early wide-gate close, a wide-gate window in a refresh and a missing refresh window (tests/test_phase_order.py)
   * - 55
     - The documents gave the wide NMOS as 12 um and said vout never exceeds vmp, and nothing said vmp must be up no later than vdd.
     - minor
     - Row 33 and the datasheet give 8 um; the hold's comment and the datasheet say vout passes vmp only during an overshoot, by up to about 55 mV, and the datasheet requires vmp no later than vdd. No run with vmp late was made.
     - reading of design/hold.spice against doc/datasheet.rst and this table
   * - 56
     - CI's spec runs took 11,961 CPU s, about 110 minutes on a 2-core machine.
     - serious
     - The amplifier is drawn with fingers of 8 to 9.6 um, so its extracted netlist has 59 MOS instead of 124; the injection per cycle comes from the model's conversion of +0 instead of a bench of its own; settle_fast takes its references at 10 MHz and the settle bench its references from codes converted after themselves.
     - CPU table of the run record: 10,598 CPU s in the clean-clone run of ca977ed, about 30 minutes on 8 cores; 17,003 CPU s in the run of 71013aa, whose settle bench reads four refreshes after each judged step; 12,443 CPU s (spec in 31 minutes on 8 cores) in the run of 93bf948's tree on a less loaded host; over the aim and open
   * - 57
     - After a write, the first refresh moved vout up to 0.71 LSB at ff_cold and two crossings, unseen by the settle bench.
     - serious
     - Judged steps read through four refreshes; wide gate stops earlier, narrow later.
     - settle bench, all corners, both crossings
   * - 58
     - Stability read the loop gain by a voltage source alone, omitting the input's gate loading: 55.3 deg at ff_hot, 58.0 at ff_cold.
     - minor
     - Double injection, o at three levels; output NMOS 18 by 0.5 um.
     - stability bench, every corner
