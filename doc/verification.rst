Verification
============

Every bench runs in ngspice with the kit's models through ``signoff``. wincyc_core and wincyc_amp
are drawn (layout/draw.py) and every bench that contains them simulates their extracted netlists
(capacitance extraction, ``parasitics = "c"``); wincyc_bias, wincyc_hold and wincyc_phases are
schematics with junction areas on every device and estimated wire loads. The sequencer runs inside
ngspice through d_cosim and Verilator in every whole-circuit bench. INL, DNL and noise come from
the error model (wincyc/model.py), whose parameters come from block and conversion runs at the
same corner; every other figure is a transistor-level one.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.08 V
     - 125 C
     - worst case
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -40 C
     - best case
   * - ff_hot
     - fast
     - 1.32 V
     - 125 C
     - best case

The row ``stability_fast_hot_low_supply`` moves ff_cold to 125 C and 1.08 V, a crossing that once
stopped short of the margin (doc/failures.rst).

Whole-circuit benches
---------------------

Each deck is a plain ngspice deck in benches/ with PULSE clocks. The supply ramps from zero over
50 ns and the runs start with ``uic``. Each reference pin is fed through 200 ohm with 20 pF at the
pin; clk, rst_n, load and the code bits come from sources with 1 ns edges through 100 ohm, and
load and code change 25 ns away from any clock edge. vout carries the regulator's 1 pF. Only the
drift bench writes its decks, at run time (wincyc/drift.py), one for each point of supply and
temperature.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - codes
     - 16 codes back to back at 10 MHz, each held output read 20 ns before the next hold gate closes
     - ``max_error_lsb`` from the line through -255 and +255, ``gain_error_lsb``, ``offset_mv``, ``mirror_error_lsb``
   * - settle
     - one load a 1 us slot at 10 MHz: -255, +255, four slots with load low, -255, four slots, +0, four slots, then +0, +255, +255, -128, -128, +255, +0, -255, -255, +128, +128, -255, +31, +31, +255, +31 and a refresh. The sequencer refreshes the stored code in each slot with load low, so the -255 to +255, +255 to -255 and -255 to +0 steps (the judged steps) are each refreshed four times. The other codes are steps from +255 and -255 into +0, +31, +128 and -128, and each code written after a write or refresh of itself as its reference. With ``judged_only=1`` the run stops after the refreshes of +0 (17.5 us instead of 33.5 us)
     - ``error_lsb``, the largest distance of a judged step from the value held 100 ns into its fourth refresh's hold interval, from 1.0 us after its load to 2 ns before the hold gate after that refresh closes; ``refresh_error_lsb``, the largest move of vout over a judged step's four refreshes from 20 ns into the write's hold interval, spikes included. The full run adds ``history_lsb``, the largest distance of a code held after a full-scale step from its reference; ``tracking_lsb`` on the -255 to +255 step and on the steps from full scale into +0, as the narrow gate opens; ``overshoot_pct``, the largest excursion past the settled value while the gates track, as a share of the step, over the written steps of 0.1 V or more; ``hold_open_ns``
   * - settle_fast
     - the same steps at 20 MHz, then the four references at 10 MHz
     - ``error_lsb`` (stretch row)
   * - offset
     - one conversion of +0, 30 mismatch samples at tt
     - ``zero_offset_mv``
   * - drift
     - +0, +255, +0, -255 at 1.08 and 1.32 V, -40 and 125 C, and at 1.2 V, 27 C, on the corner's process, so no step exceeds half scale; vdd through 2 ohm with 20 pF at the pin
     - ``full_scale_drift_lsb``, ``zero_drift_lsb``; each point's supply at the pin, its temperature sensed from 1 uA into the kit's Rparasitic of 1 Mohm (the bench fails when either is off its point by over 1 % or 1 C), supply current and held outputs
   * - supply
     - +255, -128, +64, -255, vdd through 1 nH and 2 ohm with 20 pF at the pin
     - ``idd_ua`` over three whole conversions, ``vdd_ripple_mv`` and two held outputs
   * - first_conversion
     - +0, -255 or +255 written straight after power-up and written again, each from its own power-up, at ss_cold
     - ``first_error_lsb``, the first held output against the second, the worst of the three codes; ``second_from_ideal_lsb``
   * - reset_hold
     - -255, +255, -255, +255, rst_n low from 4.43 to 4.85 us, inside the last tracking window
     - ``hold_after_reset_lsb`` (the interrupted hold completes), ``zero_after_reset_mv`` (the +0 after the reset)

The codes and settle figures give no value unless vout(+255) - vout(-255) is positive and within
1 % of 597.7 mV, so a wrong span or a stuck output cannot pass. The settle bench reads the span
from the refreshed +255 and -255, and it also fails when a judged step is held more than 6 mV from
its ideal level.

A refresh converts the stored code again with the narrow gate alone tracking, and it can leave vout
at another level than the write did. The settling row is therefore read against the value that the
fourth refresh holds, and the move at each refresh counts in it. The references serve the history
and tracking figures and the overshoot of the steps that are not judged. The second +0 follows the
refreshes of the first, so it is the reference of +0. The full run's last interval ends where the
refresh after the last write closes the narrow gate. The post reads ``judged_only`` from the last
line that sets it in the run's deck (run.sp). The bench fails when that line is missing or
unreadable, when the run stops early and when a hold gate edge is missing. The rows
settling_slow_cold_high_supply (ss_cold at 1.32 V) and settling_fast_hot_low_supply (ff_hot at
1.08 V) run the bench with ``judged_only=1``.

settle_fast loads its last 20 MHz step twice so that the step's hold interval ends as a 20 MHz one
does; the slower reference clock would otherwise stretch it, and the held output's leakage at
125 C (0.3 to 0.6 mV/us at ss_hot) and not its settling would set the figure (doc/failures.rst).

The specification sets the supply current at typical, and the supply row runs at tt only. The
drift bench's points print the current at the ends of supply and temperature: 223 to 386 uA on the
typical process, 193 to 340 uA on the slow one and 262 to 445 uA on the fast one, whose 1.32 V,
125 C point is over 400 uA (the bias is constant-gm, so its current rises with temperature).

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - stability
     - bias, amplifier, the real core and hold cell in ten cases: reset, and phase 1, phase 2 and hold each with o held at 0.25, 0.55 and 0.85 V through the dc path (1 TH) that closes the loop at the inverting input
     - ``phase_margin_deg``, the smallest of the ten; ``margin_0v25_deg``, ``margin_0v55_deg`` and ``margin_0v85_deg``, the smallest of the three configurations at each level; ``reset_margin_deg``; ``bias_current_ua`` and ``output_offset_v``, the largest distance of o from its set level. The loop gain comes from Middlebrook's double injection at the inverting input, a series voltage source and then a shunt current source, so the input pair's gate capacitance on the summing node counts (tests/test_loop_gain.py checks it on a loop whose true gain is solved in the test)
   * - startup
     - bias and amplifier, from a 10 us supply ramp and from the zero-current state at full supply
     - ``time_us``, the longer of the two, counted to the corner's own settled current
   * - amp_offset
     - amplifier alone, 30 mismatch samples
     - ``vos_mv``
   * - step
     - amplifier and core through one phase-2 step at the slow corners; an inverting stage driving the closed hold gate for the rates
     - ``eta``, the unsettled fraction at the end of phase 2; ``slew_v_per_us``
   * - phases
     - wincyc_phases with the bias block that feeds its wide gate's delay, and core and hold as its load, the enables moved 0 and 5 ns after each edge as the sequencer's output delay: a write of -173, its refresh, and a write of +173 taken at the end of the refresh's hold cycle, with busy high from each write to the end of its hold cycle and low through the refresh
     - ``order_faults`` (wincyc/phase_order.py), which applies the narrow gate's order rules to the wide gate (phw) and counts every hold gate window that is missing or out of place (the wide gate's are expected only with busy high); ``hold_open_ns`` and ``hold_open_min_ns``, the refresh included
   * - pedestal
     - bias, amplifier, core, hold and phases with a steady amplifier output near 0.25, 0.55 and 0.85 V: a write taking vout up from 0 V, a second write, and a refresh
     - ``pedestal_mv``, the held vout of the second write, and ``refresh_pedestal_mv``, the held vout after the refresh, each against o read 1 ns before the refresh's narrow gate drive falls through 90 % of the supply, when o has recovered from the clock edge and no wide gate acts, so the charge of both gates left on vout counts; ``refresh_spike_mv`` (the largest move of vout through the refresh); ``wide_lead_ns``, the write's narrow gate opening less its wide gate opening, which fails the run when either is missing
   * - core_ratio (wincyc_core configuration)
     - extracted core alone, charge moved in phase 1 and phase 2
     - ``cx_cy_error_pct``, which holds the deliberate 0.16 % by which the Cx units are longer (doc/attempts/dnl_2.rst)
   * - amp_margin (wincyc_amp configuration)
     - extracted amplifier with an ideal 20 uA bias diode and the hold load, reset and hold configurations, loop gain by double injection at the inverting input
     - ``phase_margin_deg``
   * - layout_rules (both drawn configurations)
     - the GDS, read by layout/rules.py
     - ``violations`` of the substrate-tie distance (LU.b) and the wide-metal spacing rules

The step bench's ``slew_v_per_us`` is the rate between 20 % and 80 % of a 0.5 V swing at the
amplifier's output while it drives the closed hold gate. It reads 22 to 28 V/us at ss_cold and
ss_hot, under the plan's 40 V/us. At the 3 kohm and 3 pF of the gate and its load the time
between 20 % and 80 % of a linear settling is about 12 ns, so the figure mixes slewing with the
hold path's own settling and is not a slew rate alone. The rate budget serves the hold's tracking,
and ``tracking_lsb`` is met at ss_cold and ss_hot with a margin of four or more.

Error model
-----------

The ``model`` bench (``python3 -m wincyc.model_bench model``) runs these decks at its corner
through signoff's header and netlist, then evaluates the recursion of wincyc/model.py for all 511
codes.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - benches/model/caps.sp
     - extracted core with the amplifier's input, ac currents into s at 1 MHz in phase 1 and phase 2
     - Cx, Cy, Cr, the summing node's whole capacitance in each phase
   * - benches/model/amp.sp
     - bias, amplifier, core and hold in the stability bench's configurations
     - input error against output level from 0.23 to 0.87 V (offset and finite gain), phase-2 loop crossover, noise on s in phase 2 and on vout in the hold
   * - benches/step.sp
     - the step bench
     - the slew rate, which grows the residual of large steps, and a first value of the phase-2 residual
   * - benches/model/conversion.sp
     - whole circuit, +0, +1, -255 and +255 back to back at 10 MHz
     - c(v) from the amplifier output after each bit cycle of +0, -255 and +255, the reset's residual, the pedestal from the held output 1.88 us after the load against o before the wide gate opens, the hold shift h(v) from o at that moment against the fitted output after the eighth cycle, the halving factor of a real conversion from +1 less +0, and ``injection_per_cycle_mv``, the mean of the last four deltas of e(k+1) = e(k)/2 + delta over the bit cycles of +0

``inl_lsb`` and ``dnl_lsb`` are the worst over the eight corners of 3-sigma mismatch: Cx/Cy and
Cr/(Cx + Cy) each at plus and minus 3 sigma from cap_cmim's 1 % um / sqrt(area) and the unit count,
and the per-cycle offset moved by 3 sigma of an amplifier offset of 0.9 mV, the bound of the
amplifier_offset row. ``noise_mv`` is an estimate: ngspice has no periodic noise analysis, so it
adds the ``.noise`` of s in phase 2 (scaled by the share that the charge left on s keeps), the
kT/C of Cx and Cr in every cycle, carried to the output by the halving factor, the reset's kT/C,
and the ``.noise`` of vout with the hold gate conducting, integrated from 1 kHz to 10 GHz. The
bench writes the INL and DNL of every code to model_codes.csv in its run folder.

The phase-2 residual that the model uses is the one for which its halving factor equals that of
the conversion of +1, whose zero bits after the first only halve, so it carries the real phase
generator's timing (8.7e-4 at ss_cold, against 2.7e-4 on the step bench's ideal phases); c(v) and
the residual are fitted in turn, three times.

The ``agreement`` bench runs the same decks at tt and the codes bench's deck, and compares the
model's held output with the whole circuit's on the 16 codes. Three of those codes (+0, -255 and
+255) are the ones whose conversions give c(v) and the pedestal, so the comparison tests the
model chiefly at the other thirteen. The planted fault tests/faults/cx_one_unit_short.patch
leaves one of the four Cx units out of the schematic and the layout. Its command runs the model
bench at tt with ``signoff sim`` and must print the ``inl`` row as missed; the sign-off run counts
the fault as caught only then.

Sequencer flow
--------------

scripts/sequencer_flow.py takes rtl/wincyc_seq.sv through the stock OpenROAD flow for
ihp-sg13g2 with the inputs in flow/, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a 5 % derate, and reads the routed block's worst setup and hold slack at each corner
with OpenSTA, the detailed router's violation count and the flow's power estimate. Every output
of the sequencer must change 0 to 5 ns after its clock edge, the delays at which the phases bench
checks the phase generator.

Crossing runs
-------------

``make crossing`` runs each block's shortest bench at the crossings of crossing/wincyc_crossing.toml:
ss_cold (slow and cold), ff_hot_low (fast process, 125 C, 1.08 V), ss_cold_fast_passives and
ff_cold_slow_passives (passives at the extreme opposite to the transistors). They are outside CI.

Results of ``python3 scripts/crossing.py --jobs 8`` (the command of ``make crossing``) on 2026-12-24,
extracted core and amplifier, with the design as committed on that day. The pedestal bench ran at
its default level near 0.55 V only, and the offset bench without mismatch.

.. list-table::
   :header-rows: 1

   * - Bench (figure)
     - ss_cold
     - ff_hot_low
     - ss_cold_fast_passives
     - ff_cold_slow_passives
   * - startup (``time_us``, limit 2)
     - 0.118
     - 0.242
     - 0.119
     - 0.089
   * - stability (``phase_margin_deg``, limit 60), run again on 2026-12-25
     - 83.3
     - 65.1
     - 75.9
     - 78.0
   * - phases (``order_faults``, limit 0; ``hold_open_ns``, 970 to 990)
     - 0; 987.6
     - 0; 974.9
     - 0; 976.3
     - 0; 985.0
   * - pedestal (``pedestal_mv``, limit +-0.29)
     - +0.23
     - +0.12
     - **+0.40**
     - +0.02
   * - offset (``zero_offset_mv``, limit +-10)
     - -0.14
     - -0.73
     - +0.07
     - -0.68

The stability row was run again with ``signoff sim crossing/wincyc_crossing.toml stability`` on
2026-12-25, with the loop gain by double injection, o at 0.25, 0.55 and 0.85 V, and the
amplifier's output NMOS at 18 by 0.5 um (extracted core and amplifier); the figures of 2026-12-24,
read with a voltage source alone on the earlier amplifier, were 81.3, 64.9, 73.0 and 70.2.

Every block worked at every crossing. One figure missed its limit: the pedestal at
ss_cold_fast_passives, +0.40 mV against +-0.29 mV, with the one-gate hold of that day.

The two-gate hold was run again at the three crossings of passives and supply, at all three
levels, with ``signoff sim crossing/wincyc_crossing.toml pedestal --at level=0.25,0.55,0.85`` on
2026-12-24 (schematic hold and phase generator, extracted core and amplifier, the design as
committed). The startup, stability, phases and offset benches were not run again there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``pedestal_mv`` after a write, 0.25 / 0.55 / 0.85 V
     - ``refresh_pedestal_mv``, 0.25 / 0.55 / 0.85 V
   * - ss_cold_fast_passives
     - +0.019 / +0.076 / +0.145
     - +0.013 / +0.066 / +0.133
   * - ff_cold_slow_passives
     - -0.051 / +0.043 / +0.157
     - -0.052 / +0.032 / +0.145
   * - ff_hot_low
     - -0.022 / +0.105 / +0.205
     - -0.017 / +0.079 / +0.206

Every figure met the +-0.29 mV of the hold_pedestal rows as they were then read, against the
tracked level when the narrow gate opened, which left the wide gate's charge out. These crossings
have not been run with the present reading or with the present wide gate's timing. The crossings stay outside CI, since
signoff's corners set passives and transistors together for every row and a sixth corner would
cost about 1,300 CPU s.

Simulator settings
------------------

Every run uses one thread, trapezoidal integration at ``reltol=1e-4``, and ``set xtrtol=7`` so that
the d_cosim instance does not cut the truncation tolerance for the whole circuit. doc/failures.rst
gives the runs behind this choice.

Run record
----------

``signoff run`` ran on signoff/wincyc.toml and signoff/wincyc_amp.toml on the tree of commit
93bf948 on 2026-12-25, on 8 cores with nothing else on the machine, before its pending list was
brought up to date: the spec check took 1837 s and the three planted faults were caught in 254 s.
Every failing item of wincyc.toml was dnl, injection_per_cycle, hold_pedestal or
hold_pedestal_refresh, which the pending list of 93bf948 holds; the run's verdict was SIGNOFF FAIL
only because that list still held rows under which nothing failed any more (the stability rows,
hold_overshoot and full_scale_drift), and 93bf948 removes them. wincyc_amp ended SIGNOFF PASS.
wincyc_core was not run again there, since neither the core nor its bench changed. The figures of
the README's table of results and of the datasheet are this run's.

The whole of ``.ci/run`` then ran on a clean clone of this repository at commit 38ea8c2 (93bf948
with these documents) on 2026-12-25, on 8 cores with an empty HOME, a copy of the shared folder
beside it and nothing else on the machine, and ended with exit status 0 after 45 minutes: 293
tests passed; signoff/wincyc.toml SIGNOFF OPEN in 2245 s (the spec check 1921 s, the three planted
faults caught in 324 s), its four failing items, dnl, injection_per_cycle, hold_pedestal and
hold_pedestal_refresh, all on the pending list; wincyc_amp (9 s) and wincyc_core (11 s) SIGNOFF
PASS. Every figure of its values.csv equals the run of 93bf948's tree; its spec runs took 12,828
CPU s.

The clean-clone runs of ``.ci/run`` before the amplifier changed (commits 71013aa, e6ad358 and
27eeeeb, 2026-12-25) gave figures equal to one another to the last digit; e6ad358 and 27eeeeb
ended with exit status 0, signoff/wincyc.toml SIGNOFF OPEN and wincyc_amp and wincyc_core SIGNOFF
PASS, after 54 minutes and about an hour. Their spec runs took 17,003, 17,507 and 20,700 CPU s; the
same benches ran 30 to 90 % more CPU s per simulated microsecond than in the run below (the
supply bench at tt 47.1 against 34.1 in the run of 27eeeeb), and eight ``signoff sim`` runs of
the supply bench side by side took 120 to 125 s each against 109 s for one alone, so most of
that spread was the load of the host on those days rather than the packing of eight runs.

The table gives the CPU time of each run of the signoff/wincyc.toml run of 93bf948's tree, from
ngspice's own analysis time, as read by ``python3 -m wincyc.cpu``, with the CPU seconds per
simulated microsecond at each corner. Runs whose log gives no analysis time (the block benches
with a ``.control`` section that prints none) are timed from the start to the end of their log
and marked ``*``; "n/a" marks AC and DC runs, which simulate no time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Runs
     - CPU s
   * - agreement
     - 21.6*
     -
     -
     -
     -
     - 5
     - 511*
   * - amp_offset
     - n/a
     -
     -
     -
     -
     - 30
     - 14*
   * - codes
     - 22.2
     - 19.9
     - 21.2
     - 23.2
     - 22.5
     - 5
     - 1895
   * - drift
     - 22.5
     - 22.0
     -
     - 22.6
     -
     - 15
     - 1805
   * - first_conversion
     -
     -
     - 21.1
     -
     -
     - 3
     - 215
   * - model
     - 26.7*
     - 25.4*
     - 20.7*
     - 22.4*
     - 20.6*
     - 20
     - 721*
   * - offset
     - 24.6
     -
     -
     -
     -
     - 30
     - 1047
   * - pedestal
     - 23.0*
     - 19.6*
     - 21.1*
     - 26.7*
     - 22.3*
     - 15
     - 362*
   * - phases
     - 15.4*
     - 14.1*
     - 17.6*
     - 17.0*
     - 16.5*
     - 10
     - 503*
   * - reset_hold
     - 22.8
     -
     -
     -
     -
     - 1
     - 140
   * - settle
     - 24.0
     - 19.8
     - 22.7
     - 23.4
     - 21.5
     - 7
     - 4512
   * - settle_fast
     - 29.5
     -
     - 28.8
     -
     -
     - 2
     - 474
   * - stability
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - 6
     - 25*
   * - startup
     - 0.2*
     - 0.2*
     - 0.3*
     - 0.2*
     - 0.2*
     - 5
     - 22*
   * - step
     -
     - 36.4*
     - 24.5*
     -
     -
     - 2
     - 43*
   * - supply
     - 34.1
     -
     -
     -
     -
     - 1
     - 154
   * - total
     - 21.3*
     - 17.0*
     - 18.7*
     - 18.8*
     - 17.3*
     - 157
     - 12443

The spec check took 1837 s of wall time; the runs above took 12,443 CPU s, more than the 10,700
at which CI aims: on a 2-core machine the spec runs alone would take about 104 minutes of CI's
120. The settle bench's seven runs took 4,512 CPU s, 36 % of the whole; its twelve refresh slots at
each corner and its two judged-only crossings are 95 of its 202.5 simulated microseconds. No bench
was cut to pay for them, and the budget stands open.
