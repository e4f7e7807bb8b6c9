hold_overshoot, attempt 2: 1.5 kohm in series with the wide gate on the o side
==============================================================================

Row: hold_overshoot (10 % of the step, at every corner).

Change: 1.5 kohm of rppd between o and the wide gate, a wide NMOS of 8 um, PMOS wells on vmp with
5 um of wide PMOS, wide-gate closing edges of about 4 ns, and later a wide-PMOS closing
resistor twice as long.

Runs: ``signoff sim`` of the settle bench at tt, ss_cold, ff_cold and ff_hot, and of the drift
bench at ss_hot, schematic hold and phase generator, extracted core and amplifier, in the
working tree of 2026-12-24.

Figures: overshoot 3.1 % at tt, 7.3 % at ff_cold and 5.5 % at ff_hot, then 9.3 % at ff_cold with
the slower PMOS edge; settling met at every corner run. But the drift bench's +0 after +255 at
the slow process, 1.08 V and -40 C held 27 mV and then 9 mV above VM: on a step down the
resistor sat in the wide NMOS's source and turned it off in the mid range. Not kept.
