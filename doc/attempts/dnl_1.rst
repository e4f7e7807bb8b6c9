dnl, attempt 1: the design as it stood, Cx and Cy of equal units
=================================================================

Row: dnl (0.5 LSB over all codes with 3-sigma capacitor and offset mismatch, model, every corner).

Change: none; the first full model, with the phase-2 residual taken from a conversion of +1 and
c(v) from conversions of +0, -255 and +255.

Runs: the model bench's decks at tt and ss_cold (``signoff sim signoff/wincyc.toml model``, core
and amplifier extracted), with the conversion of +1 run from the same deck by hand.

Figures: each cycle halved by 0.50045 at tt and 0.50084 at ss_cold, against 0.50017 and 0.50021
from the extracted capacitors alone. DNL without mismatch 0.23 LSB at tt and 0.48 LSB at ss_cold,
with 3-sigma mismatch 0.44 and 0.69 LSB: missed at ss_cold. The codes bench of the same circuit
(whole ``signoff run`` of 2026-12-24) shows it without mismatch too, as -0.46 LSB between +127
and +128 and -0.54 LSB between -128 and -127 at ss_cold.
