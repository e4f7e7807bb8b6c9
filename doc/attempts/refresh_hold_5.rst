refresh_hold, attempt 5: the wide gate opening late on an RC stage, on slow edges
================================================================================

Row: refresh_hold (0.5 LSB, 0.59 mV, at ss_hot and ff_hot), read on -255 and on +0.

Change: the two-gate hold's wide gate opened on its own rppd and cap_cmim stage (about 63 kohm and
410 fF) instead of about 6 ns after the hold cycle's falling clk edge, so that at ss_cold it
conducts until vout has tracked o (the hold_history row), with opening edges three times slower
(about 150 kohm) so that its channel charge flows back into o.

Runs: ``signoff sim`` of the refresh bench at ss_hot and ff_hot on a working copy of the tree of
2026-12-25 (schematic hold and phase generator, extracted core and amplifier as drawn then).

Figures: 0.58 LSB at ss_hot (+0) and 0.98 LSB at ff_hot (-255), against 0.21 and 0.29 LSB with
the wide gate opening 6 ns after the edge. The RC stage opened the wide gate only 3 to 5 ns before
the narrow one at ff_hot, where o rings for 20 to 25 ns after the wide gate's charge, so a write
left vout about 0.7 mV from the level the first refresh finds. Missed.
