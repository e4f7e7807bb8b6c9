Design failures
===============

Each entry is a failure met while building wincyc, with its cause and the fix that went in.

Transmission gates dead at VM at ss_cold
----------------------------------------

A DC sweep of a 2 um CMOS gate at ss, -40 C and 1.08 V gave 70 kohm at 0.55 V with 0.13 um channels, because VM sits between the NMOS and PMOS thresholds there. Longer channels have lower thresholds in this process, and the same gate with 0.5 um channels peaked at 13.5 kohm near 0.65 V (1 um gave 18.8 kohm, with less W/L). Every gate that passes VM or the output range uses 0.5 um channels, and the widths are set for the resistance each needs at that corner.

Whole-circuit operating point did not converge
----------------------------------------------

The first whole-circuit run stopped in the operating point, through gmin and source stepping and the transient fallback, with "timestep too small". The summing node, the floating capacitor plates and the latches of the phase generator have no defined DC state. The whole-circuit benches now start from zero with ``uic`` and ramp the supply over 50 ns, as the chip powers up, and the shunt option was not needed.

First conversion after power-up had no reset
--------------------------------------------

With the clock held low until the first conversion, the phase-1 latches of wincyc_phases had never been transparent, so ``rst_prev`` came up high at random and blocked ``pr`` in the first reset cycle. The output began from 0.10 V in place of VM, and the held +0 was 5 mV low. The benches now run the clock for two cycles while rst_n is low, which writes every latch, and the first load comes after that.

Whole-circuit runs four times slower with the sequencer present
---------------------------------------------------------------

ngspice cuts the truncation tolerance ``trtol`` from 7 to 1 for the whole circuit as soon as an XSPICE instance is present, so the d_cosim sequencer quadrupled the number of time points. ``set xtrtol=7`` in the simulator's start-up lines keeps the default. Together with ``reltol=1e-3`` the run time fell from 215 to 55 CPU seconds per simulated microsecond, and the held output of the offset run moved by 0.05 mV.

Code-zero output 3.6 mV low
---------------------------

The first whole circuit at tt held +0 at 3.6 mV below VM (schematic, offset bench, one run). Halving the summing-side switches halved the error, so it was channel charge, and moving the dummies showed where. The half-size dummies on s, clocked by ``p2eb``, switch while ``p2e`` is still partly on, so part of their channel charge crosses to the plates of Cx and Cr on every cycle instead of returning to s. That is the likely mechanism; the runs show the size of the effect, not its path. Without them the held +0 read -0.25 mV, and with extra dummies on the plates clocked by ``p2eb`` it read +1.4 to +3.1 mV. Only the plate-side dummies of the vsum switches remain. The runs used the amplifier's first cut from the bias and amplifier work in progress.

Timestep too small on clock edges
---------------------------------

With gear integration at ``reltol=1e-3`` the codes bench stopped with "timestep too small" on a clock edge at 8.1 us, in the standard cells of the phase generator, and the phase generator's own bench stopped the same way at tt and ff_cold. Gear at ``reltol=1e-4`` cured it but took 158 CPU seconds per simulated microsecond. Trapezoidal integration at ``reltol=1e-3`` ran the codes bench at tt through (52 s per simulated microsecond, 0.14 LSB from the line), but the drift point at 1.32 V and -40 C still stopped within the first clock cycles. On that point, trapezoidal integration failed at ``reltol`` 5e-4 and 3e-4, and with ``xtrtol`` at 1 or 3, and ran through at 2e-4 (84 s per simulated microsecond with three runs sharing the machine). A first whole run of CI at 2e-4 then stopped every whole-circuit bench at ff_cold on the first clock edge, at 99.85 ns. There, trapezoidal integration at 1e-4 and gear at 2e-4 ran through, while moving the bridge thresholds, slowing the bridge edges or delaying the bridge inputs did not help. Every failure fell within 0.15 ns before a clock edge's midpoint, where the input buffer switches and the sequencer's bridge sees its threshold, so the cause is taken to be the meeting of the sequencer's events with a fast analog edge. The configuration uses trapezoidal integration at ``reltol=1e-4``, the one setting that ran through at every failing point that was tried. The injection bench at tt gave -0.054 mV per cycle with gear at ``reltol=1e-4``, -0.041 mV with gear at ``1e-3`` and -0.062 mV with trapezoidal integration at ``1e-3``, so the tolerance moves a held output by far less than the 0.1 LSB that the rows resolve.

ff_cold whole-circuit runs stop with trouble at vm
--------------------------------------------------

At ``reltol=1e-4`` the codes and settle benches at ff_cold stopped at 5.45 us and 1.60 us with "timestep too small" and "trouble with node vm", the reference pin that the large VM gates switch onto at each phase-1 edge through its 200 ohm and 20 pF. Trapezoidal integration does not damp the ringing of such a stiff node. A copy of the settle deck at ff_cold ran through its first 2.2 us with ``xmu=0.45`` (damped trapezoidal) and with gear at ``reltol=1e-4``, and stopped again with more itl4 iterations alone. The damped setting is not yet applied to the configuration, because it has been tried on that one window only, so the ff_cold rows of the whole-circuit benches stand in signoff/pending.
