settling, attempt 1: the narrow gate's delay on an NMOS gate
============================================================

Row: settling (0.5 LSB, 1.0 us after the load, at every corner), read by the settle bench as the
largest distance of vout, from 1.0 us after each judged write of +255, -255 and +0 to the end of
its fourth refresh, from the value that the fourth refresh holds; the rows
settling_slow_cold_high_supply (ss, 1.32 V, -40 C) and settling_fast_hot_low_supply (ff, 1.08 V,
125 C) read the same at those crossings.

Before: with the design of commit f207e58 the settle bench read 0.564 LSB at ff_cold (-255
after +255), 0.711 LSB at ss, 1.32 V and -40 C, and 0.566 LSB at ff, 1.08 V and 125 C, and
0.294 LSB at tt. The write's narrow gate opened 10 to 17 ns after the wide gate at the fast
corners, while o still rang from the wide gate's opening.

Change: the narrow gate's delay capacitor, a 20 x 20 um cap_cmim, is an NMOS gate of 7.6 x
7.6 um, whose charge is smaller at the slow process (thicker oxide, higher threshold), which
offsets the slow passives. The narrow gate opens 31 to 39 ns after the hold cycle's falling clk
edge (phases bench, 984.2 ns at tt, 988.7 ns at ss_cold, 981.4 ns at ff_cold and ff_hot), 14 to
24 ns after the wide gate. A variant with the refresh's closing delay stretched (second_dly
through 200 um of rppd) left the refresh too little time to track at ss_hot and was dropped.

Runs: ``signoff sim`` of the settle bench on a working copy (schematic hold and phase generator,
extracted core and amplifier), 2026-12-25: full runs at ff_cold and ff_hot, the judged steps at
ss_cold and 1.32 V.

Figures: 0.237 LSB at ff_cold, 0.506 LSB at ff_hot (+255 after -255, and the refreshes moved it by
0.502 LSB), 0.552 LSB at ss, 1.32 V and -40 C. Missed at ff_hot and at that crossing: at 1.32 V
the slow process's amplifier rings as the fast ones do, while the wide gate still opens about 25
ns after the edge there, so the narrow gate opens only about 11 ns after it.
