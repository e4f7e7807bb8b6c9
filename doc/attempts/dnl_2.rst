dnl, attempt 2: Cx units 0.16 % longer than Cy's
=================================================

Row: dnl (0.5 LSB over all codes with 3-sigma capacitor and offset mismatch, model, every corner).

Change: the four Cx units are 12.8 x 12.82 um against 12.8 x 12.8 um for Cy and Cr (schematic
and layout), which lowers the halving factor by about 0.0004 at every corner. The longest that
keeps the core_ratio row of the drawn core under its 0.2 %: that row reads 0.185 % with it. This
is the design as it stands.

Runs: ``signoff sim signoff/wincyc.toml model`` at every corner, and the codes bench at ss_cold,
core and amplifier extracted.

Figures: halving factor 0.49992 at tt, 0.50016 at ss_hot, 0.50048 at ss_cold and 0.50008 at
ff_cold. DNL with 3-sigma mismatch 0.260, 0.303, 0.508 and 0.257 LSB: missed at ss_cold by
0.008 LSB. The codes bench at ss_cold now gives -0.26 LSB between +127 and +128 and -0.34 LSB
between -128 and -127. What remains at ss_cold is the phase-2 residual in a real conversion,
8.7e-4 against 2.7e-4 on the step bench's ideal phases.

The model bench then ran its four conversions back to back in one deck, as it does now, in place
of one run each; the vout that a hold window starts from and the runs' time points differ. With
the same design it gives 0.226, 0.253, 0.497 and 0.272 LSB at tt, ss_hot, ss_cold and ff_cold
(``signoff sim`` at every corner, core and amplifier extracted): met at ss_cold by 0.003 LSB,
less than the scatter of the halving factor's estimate (about 0.05 LSB, attempt 3).
