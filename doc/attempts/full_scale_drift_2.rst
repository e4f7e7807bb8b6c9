full_scale_drift, attempt 2: early hold gate, latch-free generator, reordered codes
=================================================================================

Row: full_scale_drift (1.5 LSB at tt, ss_hot and ff_cold).

Change: the hold gate opens about 20 ns before the 1.0 us point and tracks for about 70 ns, the
phase generator has no latches, and the drift bench runs +0, +255, +0, -255 so that no step
exceeds half scale and hold settling is out of the figure. Each point prints its supply and
current, which show that the point's supply and temperature took effect (at tt, 223 and 357 uA
at 1.08 V, -40 and 125 C).

Run: ``signoff sim signoff/wincyc.toml drift -j 3`` (tt, ss_hot, ff_cold), extracted core and
amplifier, 2026-12-24.

Figure: 1.90, 1.54 and 3.08 LSB at tt, ss_hot and ff_cold. Missed. The +255 moves by 0.1 to
0.4 mV and the +0 by 0.8 mV; the -255 rises from 0.2504 V at -40 C to 0.2526 (tt) and
0.2540 V (ff_cold) at 125 C. Hold settling was not the cause.
