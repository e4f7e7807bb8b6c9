hold_overshoot, attempt 3: a resistor at each wide device's upward source
=========================================================================

Row: hold_overshoot (10 % of the step, at every corner).

Change: 1.5 kohm of rppd on the vout side of the wide NMOS and on the o side of the wide PMOS,
the side that is each device's source on a step up, so neither is degenerated on a step down
into the mid range; the wide gate opens about 6 ns after the hold cycle's falling clk edge. This
is the design as it stands. A variant with the wide PMOS's closing resistor 1.5 times as long
was also run.

Runs: ``signoff sim`` of the settle bench at every corner and of the drift bench at ss_hot (its
1.08 V points and 1.2 V, 27 C), schematic hold and phase generator, extracted core and amplifier,
in the working tree of 2026-12-24.

Figures: 11.9 % at ff_cold and 10.3 % at ff_hot on the -255 to +255 step, every other step under
8.7 %; settling 0.24 LSB at most; the +0 after +255 at 1.08 V and -40 C held 1.3 mV from its
125 C value. The variant gave 9.7 % and 9.4 %, but 3.1 mV there, which would miss the
specification's zero-drift limit, so it was not kept. Missed by 1.9 % of the step.
