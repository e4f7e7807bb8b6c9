stability, attempt 2: the second stage's current, the reset short and the mirror's pole
=========================================================================================

Row: stability, read as in attempt 1.

Change: from the amplifier of commit 27eeeeb, one of: the second stage at 1.25 times its current
(xm7 270 um, 225 uA at tt, xm6 45 um), alone or with the nulling resistor at 20 um; the core's
reset short at 10 um instead of 6 um with the resistor at 20 um; the mirror devices xm3 and xm4
at 16 by 1.0 um (alone, or with their source resistors at 20 um) or at 12 by 1.2 um, instead of
16 by 1.6 um. Layout redrawn by layout/draw.py for each.

Runs: ``signoff sim`` of the stability bench at tt, ss_cold, ff_cold (with the fast process at
125 C and 1.08 V) and ff_hot, and of the step bench at ss_cold (and ss_hot for the second stage),
in working copies of 2026-12-25 (extracted core and amplifier).

Figures (worst case at ff_cold / ff_hot; before: 58.0 / 55.3 deg):

- second stage at 1.25 times: 58.5 / 57.2, phase2_residual 4.4e-4 at ss_cold; with the 20 um
  resistor: 53.3 / 58.2, phase2_residual 9.3e-4, a miss.
- reset short at 10 um, resistor at 20 um: 53.3 / 56.5; the short's pole is not what limits the
  reset loop at ff_cold.
- mirror at 16 by 1.0 um: 56.0 / 58.9; with 20 um source resistors: 56.7 / 58.3; at 12 by 1.2 um:
  56.2 / 59.0. A higher mirror pole helps the hold and phase loops by 3 to 4 degrees and costs the
  reset loop 2.

None meets 60 deg in both the reset loop at ff_cold and the hold loop at ff_hot. Not kept.
