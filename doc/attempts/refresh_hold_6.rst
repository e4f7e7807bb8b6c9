refresh_hold, attempt 6: the wide gate's delay from a bias-current ramp
=======================================================================

Row: refresh_hold (0.5 LSB, 0.59 mV, at ss_hot and ff_hot), read on -255 and on +0.

Change: from attempt 5, the wide gate opens when a quarter of the bias block's pb current,
started at the hold cycle's falling clk edge, has charged 110 fF to an NMOS threshold. The
current and the threshold both make the delay longer at the slow corner, so it spreads about 3.5
times over the corners instead of 1.6: about 26 ns after the edge at ss_cold and 7 ns at ff_hot.
Opening edges twice as slow as before.

Runs: ``signoff sim`` of the refresh bench at ss_hot and ff_hot on a working copy of the tree of
2026-12-25 (schematic hold and phase generator, extracted core and amplifier as drawn then).

Figures: 0.37 LSB at ss_hot and 0.89 LSB at ff_hot (-255). The write still left -255 about
1 mV above the level the first refresh finds at ff_hot: the wide gate's opening edge, spread
over 8 ns there, ended 10 ns before the narrow gate opened. Missed.
