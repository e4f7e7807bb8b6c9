hold_pedestal, attempt 8: the settling row's hold timing, read against the refresh's o
======================================================================================

Rows: hold_pedestal and hold_pedestal_refresh (+-0.29 mV, 0.25 LSB, at every corner near 0.25,
0.55 and 0.85 V). Both now read the held vout against o 1 ns before the refresh's narrow gate
stops conducting, when o has recovered from the clock edge and no wide gate acts. The earlier
reading, o 1 ns before the wide gate stops, fell inside o's movement from the clock edge once the
wide gate stopped 3 to 7 ns after it, and read -0.9 to -1.1 mV at tt and +4.4 to +6.2 mV at
ff_hot. On the design of commit f207e58 the new reading gives +0.15 to +0.35 mV after a write at
tt, +0.19 to +0.60 mV at ff_cold and ff_hot, and -0.30 to +0.21 mV at ss_hot (``signoff sim``,
working copy of that commit).

Change: the settling row's fix, doc/attempts/settling_4.rst. This is the design as it stands.

Runs: ``signoff sim`` of the pedestal bench at every corner and level (schematic hold and phase
generator, extracted core and amplifier), 2026-12-25, and the whole runs named in
doc/verification.rst.

Figures (``signoff sim``): after a write -0.04 to +0.21 mV at tt, -0.06 to +0.29 mV at ss_hot,
-0.65 mV at ss_cold and 0.55 V (+0.22 and +0.24 mV at the ends), -0.08 to +0.22 mV at ff_cold,
and +0.33 mV at ff_hot and 0.85 V (-0.03 and +0.15 mV below it). In a refresh -0.64 mV at
ss_cold and 0.55 V, every other corner and level within -0.09 to +0.21 mV. Missed at ss_cold in
the mid range, where the narrow gate is near threshold and cannot return the wide gate's charge,
and after a write at ff_hot and 0.85 V, where the write leaves vout 0.12 mV above the refresh.
