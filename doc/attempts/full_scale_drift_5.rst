full_scale_drift, attempt 5: lower mirror degeneration, wider output NMOS, larger Miller capacitor
=================================================================================================

Row: full_scale_drift (1.5 LSB at tt, ss_hot and ff_cold).

Change: the mirror's source resistors from 22 um to 11 um of rppd (about 3 kohm, so the mirror's
diode voltage falls by about 0.06 V), the output NMOS xm6 from 24 um to 44 um at 1 um so that its
gate still sits at that diode voltage at tt, and the Miller capacitor from 21 um to 23 um square
to win back the phase margin at ff_cold (59.4 degrees with the old capacitor).

Runs: the amplifier-alone DC sweep of attempt 4 (input spread over -40 to 125 C at 0.25 V out:
0.34 mV at tt, 0.41 mV at ff, against 0.62 and 0.99 mV before); then, on a working copy with the
amplifier redrawn and extracted, ``signoff sim`` of the stability, step, amp_offset and drift
benches.

Figures: drift 1.32, 1.12 and 1.84 LSB at tt, ss_hot and ff_cold; phase margin 66.1 degrees at
ff_cold; but the unsettled fraction of a phase-2 step (phase2_residual) rose to 1.2e-3 at ss_cold,
over its 8e-4 limit, and with a 22 um capacitor the amplifier's offset sigma was 0.84 mV against
0.9 mV. Missed at ff_cold and not kept.
