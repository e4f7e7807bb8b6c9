hold_overshoot, attempt 1: slow closing edges on both gates
==========================================================

Row: hold_overshoot (10 % of the step, at every corner).

Change: from a two-gate hold with gate edges of 1 to 4 ns (wide gate 4 um, 0.5 um NMOS and 3 um,
0.13 um PMOS; narrow gate 1 um NMOS and 2 um PMOS at 0.13 um; no series resistor), both gates
close through 100 to 150 kohm with about 50 to 100 fF at their gates, about 8 to 10 ns at tt,
and open through 45 to 50 kohm.

Runs: ``signoff sim`` of the settle bench at tt, ss_cold and ff_cold, schematic hold and phase
generator, extracted core and amplifier, in the working tree of 2026-12-24.

Figures: before, 13.3 % at tt and 19.8 % at ff_cold on the -255 to +255 step. After, 1.3 % at tt
and 6.7 % at ff_cold on the steps between written codes, but at ss_cold the step to +128 ended
90 mV short (77 LSB of settling), because the gates conduct only once their slow drive is well
past threshold. Not kept. With closing edges of about 5 ns the step to +128 at ss_cold still
ended 11 mV short, and ff_cold overshot by 9.6 %.
