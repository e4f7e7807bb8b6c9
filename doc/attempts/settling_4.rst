settling, attempt 4: a narrow clamp on the wide gate's ramp
===========================================================

Row: settling, read as in attempt 1.

Change: from attempt 3, the clamp is a diode-connected NMOS of 0.15 / 0.13 um, as short as the
sense device, whose threshold is the higher one in this process, so it takes a few per cent of
the ramp's current before the trip. The wide gate stops conducting about 24 ns after the hold
cycle's falling clk edge at ss_cold, 11 ns at ss_hot, 6.5 ns at tt, 6.3 ns at ss and 1.32 V and
2.6 to 3.1 ns at the fast corners, and the narrow gate 37.2, 35.8, 32.8, 35.1 and 30.1 to 30.2 ns
after it (phases bench, sequencer delay 0). This is the design as it stands.

Runs: ``signoff sim`` of the settle bench at every corner and at both crossings, and of the
phases and pedestal benches at every corner (schematic hold and phase generator, extracted core
and amplifier), 2026-12-25; and the whole runs named in doc/verification.rst.

Figures (``signoff sim``): 0.165 LSB at tt, 0.231 at ss_hot, 0.184 at ss_cold, 0.199 at ff_cold,
0.244 at ff_hot, 0.125 at ss, 1.32 V and -40 C, and 0.238 at ff, 1.08 V and 125 C. Met. The
refreshes move a held code by at most 0.33 LSB (ff_hot, -255), and the history, tracking and
overshoot rows read as before within 0.03 LSB and 0.1 %.
