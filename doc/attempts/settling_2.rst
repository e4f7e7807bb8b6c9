settling, attempt 2: a PMOS on VM beside the wide gate's ramp source
====================================================================

Row: settling, read as in attempt 1.

Change: from attempt 1, a PMOS of 2 / 0.5 um whose gate sits on VM charges the wide gate's ramp
beside the quarter of the bias block's pb current. It conducts as the wide NMOS does at VM, so it
adds little at 1.08 V and the slow process and several uA wherever that NMOS is strong; the ramp
capacitor grew from 8.6 to 11 um square so that ss_cold keeps its delay. The wide gate opens about
25 ns after the hold cycle's falling clk edge at ss_cold, 12 ns at ss_hot, 7.5 ns at tt, 7 ns at
ss and 1.32 V, and 4 ns at the fast corners (phases bench).

Runs: ``signoff sim`` of the refresh bench, which the settle bench has since replaced and which
read the largest move of the held output over four refreshes against the first held value, on a
working copy at ss, 1.32 V and -40 C, ss_hot, ff_cold, ff_hot, and ff, 1.08 V and 125 C
(schematic hold and phase generator, extracted core and amplifier), 2026-12-25.

Figures: 0.195 LSB at ss, 1.32 V and -40 C, 0.259 at ss_hot, 0.329 at ff_cold, 0.399 at ff, 1.08
V and 125 C, and 0.70 LSB at ff_hot. Missed at ff_hot: once the ramp had tripped it rose to the
supply, and both of its PMOS sources left saturation, so their gate charge kicked pb and VM, and o
rang through the refreshes.
