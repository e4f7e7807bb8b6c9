hold_pedestal, attempt 6: the wide gate opening late on an RC stage, on slow edges
=================================================================================

Rows: hold_pedestal and hold_pedestal_refresh (+-0.29 mV, 0.25 LSB, at every corner near 0.25,
0.55 and 0.85 V), read as in attempt 5.

Change: the wide gate opens on its own rppd and cap_cmim stage, about 25 ns after the hold cycle's
falling clk edge at ss_cold, so that vout has tracked o (the hold_history row), with opening
edges three times slower so that more of its channel charge flows back into o.

Runs: ``signoff sim`` of the pedestal bench at ss_cold and ff_hot at the three levels, on a
working copy of the tree of 2026-12-25 (schematic hold and phase generator, extracted core and
amplifier as drawn then).

Figures: after a write +0.79, -0.48 and +0.15 mV at ss_cold and -0.52, +0.23 and +0.48 mV at
ff_hot (0.25, 0.55 and 0.85 V); in a refresh -0.03, -0.80 and +0.12 mV at ss_cold and -0.09,
+0.02 and +0.23 mV at ff_hot. The slow edges halved the charge the wide gate leaves in the mid
range at ss_cold, but the narrow gate then opened only 6 to 8 ns after the wide gate's edge ended,
too soon to return the rest at 0.25 V at ss_cold and while o still rang at ff_hot. Missed.
