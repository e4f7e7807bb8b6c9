settling, attempt 3: a clamp on the wide gate's ramp
====================================================

Row: settling, read as in attempt 1.

Change: from attempt 2, a diode-connected NMOS of 1 / 0.5 um holds the ramp near 0.7 V once it
has tripped, so both PMOS sources stay saturated.

Runs: ``signoff sim`` of the settle bench on a working copy at every corner and at both
crossings, and of the pedestal bench at every corner (schematic hold and phase generator,
extracted core and amplifier), 2026-12-25.

Figures: 0.164 LSB at tt, 0.265 at ss_hot, 0.200 at ff_cold, 0.221 at ff_hot, 0.128 at ss, 1.32
V and -40 C, 0.238 at ff, 1.08 V and 125 C, and 1.775 LSB at ss_cold (-255 after +255). Missed at
ss_cold: a 0.5 um channel has a lower threshold than the 0.13 um sense device in this process,
so the clamp conducted before the ramp tripped and took most of the small ss_cold current; the
wide gate opened about 36 ns after the edge (pedestal bench), 2 ns before the narrow gate, and
-255 was written 2 mV below the level its refresh then held.
