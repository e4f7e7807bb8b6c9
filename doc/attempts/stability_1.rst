stability, attempt 1: a larger Miller capacitor, or another nulling resistor
============================================================================

Row: stability (60 deg at every corner, every configuration and output level, by double
injection), with stability_fast_hot_low_supply, the stability_output rows and amp_margin.

Change: from the amplifier of commit 27eeeeb (0.72 pF Miller capacitor of 22 by 22 um, rppd
nulling resistor of 1 by 18 um), one of: the capacitor at 23, 24 or 25 um square; the resistor at
11, 14, 20, 24 or 30 um long; the capacitor at 24 um with the resistor at 16 or 20 um. Layout
redrawn by layout/draw.py for each.

Runs: ``signoff sim`` of the stability bench at tt, ss_cold, ff_cold (with the fast process at
125 C and 1.08 V) and ff_hot, of amp_margin at tt, ss_hot and ff_cold, and, for the 24 and 25 um
capacitors, of the step bench at ss_cold and ss_hot and the model bench at ss_cold and ff_hot, in
working copies of 2026-12-25 (extracted core and amplifier).

Figures (phase margin, worst case at ff_cold / ff_hot; before: 58.0 / 55.3 deg):

- resistor 11 um: 56.2 / 48.1; 14 um: 60.2 / 51.6; 24 um: 42.0 / 52.9; 30 um: 27.4 / 42.3.
  A longer resistor puts the zero lower, which helps the hold's heavy load but flattens the reset
  loop's gain (about gm1 Rz above the zero) past 100 MHz, where the higher poles take the phase.
- capacitor 23 um: 60.9 / 58.7; 24 um: 63.7 / 62.1 (tt 72.8, amp_margin 63.5 at ff_cold);
  25 um: 66.1 / 65.3.
- capacitor 24 um with resistor 16 um: 68.1 / 60.3; with 20 um: 57.3 / 63.3.

The 24 um capacitor meets every margin, but slows the slewing of phase 2: phase2_residual 2.4e-3
at ss_cold and 2.2e-3 at ss_hot against 8e-4 (before 3.4e-4 and 1.8e-4), and DNL at ss_cold 0.97
LSB (before 0.526, a listed miss); with 25 um, 4.4e-3 and 1.29 LSB. Not kept.
