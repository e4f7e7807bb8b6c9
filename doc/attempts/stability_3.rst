stability, attempt 3: the second stage's gate at 0.5 um
========================================================

Row: stability, read as in attempt 1.

Change: from the amplifier of commit 27eeeeb, the output NMOS xm6 from 36 by 1 um (W/L 36) to a
shorter channel, which cuts its gate capacitance on the first stage's output, where it sets the
pole behind the nulling resistor that limits the reset loop at ff_cold: first 25.2 by 0.7 um and
18 by 0.5 um, then at 0.5 um the widths 14, 16, 20 and 22.5 um for the match of its gate to the
mirror's diode voltage. Layout redrawn by layout/draw.py for each.

Runs: ``signoff sim`` of the stability bench at tt, ss_cold, ff_cold (with the fast process at
125 C and 1.08 V) and ff_hot and of the codes bench at tt for each width; of the step bench at
ss_cold and ss_hot, the model bench at ss_cold and ff_hot and the drift bench at ff_cold for 18
um; and ``signoff run signoff/wincyc.toml`` whole for 22.5 um and for 18 um, in working copies of
2026-12-25 (schematic bias, hold and phases, extracted core and amplifier).

Figures (phase margin, worst case at ff_cold / ff_hot, then the output offset of the codes bench
at tt; before: 58.0 / 55.3 deg, +0.04 mV):

- 25.2 by 0.7 um: 67.1 / 60.9 deg, phase2_residual 4.3e-4 at ss_cold.
- 14 um: 72.2 / 63.3 deg, +1.55 mV; 16 um: 72.3 / 63.7 deg, +1.14 mV; 18 um: 72.2 / 64.1 deg,
  +0.81 mV; 20 um: 72.0 / 64.4 deg, +0.52 mV; 22.5 um: 71.8 / 64.8 deg, +0.44 mV.
- 22.5 um, whole run: every stability row met, but full_scale_drift 1.89 LSB at ff_cold, worse
  than the listed 1.56 by more than a tenth, so not kept; the start-up bench also found no
  operating point for its dead start at ss_cold (doc/failures.rst).
- 18 um, whole run: phase margin 77.4 deg at tt, 77.6 at ss_hot, 83.3 at ss_cold, 72.2 at
  ff_cold, 64.1 at ff_hot (hold, o at 0.85 V) and 65.1 at the fast process, 125 C and 1.08 V;
  amp_margin 72.2 deg at ff_cold, 72.9 at ss_hot and 76.2 at tt. Every row met before stays met. Of the
  listed misses, hold_overshoot is now met (9.0 % at ff_cold, 7.8 % at ff_hot) and
  full_scale_drift too (1.38 LSB on the ff process); DNL at ss_cold reads 0.536 LSB (0.526
  before), the pedestals -0.66 and +0.34 mV (-0.65 and +0.33) and the refresh pedestal -0.65 mV
  (-0.64); injection_per_cycle misses at ss_hot by +0.55 mV instead of at ff_hot by -0.69 mV.
  Kept: this is the design as it stands.
