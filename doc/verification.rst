Verification
============

Every figure below comes from the schematic of each block, simulated in ngspice with the kit's models, junction areas on every device and estimated plate and wire loads. Nothing is drawn or extracted yet, and the error model is not built, so no figure comes from a layout or from the model. The sequencer runs inside ngspice through d_cosim and Verilator in every whole-circuit bench.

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

Whole-circuit benches
---------------------

The whole-circuit decks are written by ``make benches`` from wincyc/benches.py and share one fixture. The supply ramps from zero over 50 ns and the runs start with ``uic``, because the summing node, the floating plates and the phase latches have no DC solution. Each reference pin is fed through 200 ohm with 20 pF at the pin, and clk, rst_n, load and every code bit come from a source with 1 ns edges through 100 ohm. vout carries the regulator's 1 pF. The clock runs for two cycles while rst_n is low, so the phase latches hold known levels before the first conversion.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - codes
     - 16 codes back to back at 10 MHz, each held output read just before the next hold gate closes
     - ``max_error_lsb`` from the line through -255 and +255, ``gain_error_lsb``, ``offset_mv``, ``mirror_error_lsb``
   * - settle
     - -255, +255, -255, +128, +255, -128 at 10 MHz, then +255, -255, +128, -128 at 2.5 MHz as references
     - ``error_lsb``, the largest distance from the reference over the whole hold interval, and ``lowest_summing_node_v``
   * - settle_fast
     - the same steps at 20 MHz
     - ``error_lsb`` (stretch row)
   * - offset
     - one conversion of +0, 30 mismatch samples at tt
     - ``zero_offset_mv``
   * - drift
     - +255, -255 and +0 at 1.08 and 1.32 V, -40 and 125 C, and at 1.2 V, 27 C, on the corner's process
     - ``full_scale_drift_lsb``, ``zero_drift_lsb``
   * - supply
     - five conversions, current averaged over three whole ones
     - ``idd_ua``
   * - injection
     - one conversion of +0, amplifier output read after each bit cycle
     - ``injection_per_cycle_mv``
   * - refresh
     - one load of -255, then 4 us of refreshes with load low, at ss_hot
     - ``refresh_error_lsb``
   * - phase_order_0ns, phase_order_5ns
     - a conversion of -173 and one of +86 with the sequencer's output delay at 1 ps (its floor) and at 5 ns
     - ``early_edges``

The codes and settle figures give no value unless vout(+255) - vout(-255) is positive and within 1 % of 597.7 mV, so a wrong span or a stuck output cannot pass.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - stability
     - amplifier with the real core and hold cell in the reset, phase 1, phase 2 and hold configurations, loop broken at the inverting input
     - ``phase_margin_deg``, the smallest of the four
   * - startup
     - bias and amplifier, from a 10 us supply ramp and from the zero-current state at full supply
     - ``time_us``, the longer of the two
   * - amp_offset
     - amplifier alone, 30 mismatch samples
     - ``vos_mv``
   * - step
     - amplifier and core driven through one phase-2 step at the slow corners
     - ``eta``
   * - phases
     - wincyc_phases alone, with the enables moved 0 to 5 ns after each clock edge
     - gaps, early lead, hold lead, glitches and order errors (no row; its .control measurement has no test in the repository yet)

Simulator settings
------------------

Every run uses one thread, trapezoidal integration at ``reltol=1e-4``, and ``set xtrtol=7`` so that the d_cosim instance does not cut the truncation tolerance for the whole circuit. doc/failures.rst gives the runs behind this choice.

Run record
----------

The whole of ``.ci/run`` ran once on a clean clone of this repository on 2026-12-23, on 8 cores, and took 5357 s, of which ``signoff run`` took 5339 s. That is over the 30-minute aim. Its verdict was SIGNOFF FAIL, because the rows codes (no value at ff_cold) and full_scale_drift missed without a pending row at that time; signoff/pending now lists both, with every other miss of that run, and nothing else was changed in the circuits, benches or configuration after it. Parts of the run shared the machine with single ngspice runs of the investigations in doc/failures.rst.

The table gives the CPU time of each finished transient run, from ngspice's own analysis time, as read by ``python3 -m wincyc.cpu``. Runs that ngspice stopped (codes and settle at ff_cold) are left out. Benches that the table does not list (the block benches, phase order and refresh) left no analysis time that the script could read, and were not timed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Finished runs
     - CPU s
     - Simulated us
     - CPU s per us
   * - codes
     - 3
     - 5103
     - 49.8
     - 102.5
   * - drift
     - 20
     - 7698
     - 72.0
     - 106.9
   * - injection
     - 4
     - 531
     - 5.6
     - 94.9
   * - offset
     - 30
     - 4382
     - 42.0
     - 104.3
   * - settle
     - 3
     - 7402
     - 68.4
     - 108.2
   * - settle_fast
     - 4
     - 9866
     - 79.0
     - 124.9
   * - supply
     - 1
     - 541
     - 5.4
     - 100.3

