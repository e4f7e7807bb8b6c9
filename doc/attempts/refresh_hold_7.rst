refresh_hold, attempt 7: the bias-current ramp with the opening edges as before
===============================================================================

Row: refresh_hold (0.5 LSB, 0.59 mV, at ss_hot and ff_hot), read on -255 and on +0.

Change: from attempt 6, the wide gate's opening edges are back to about 50 kohm, so the gate is
open by about 959 ns at ff_hot and o has 15 ns more to recover before the narrow gate opens. The
amplifier is drawn with fewer, wider fingers. This is the design as it stands.

Runs: ``signoff sim`` of the refresh bench at ss_hot and ff_hot (schematic hold and phase
generator, extracted core and amplifier), 2026-12-25, and the whole runs named in
doc/verification.rst.

Figures: 0.29 LSB at ss_hot and 0.64 LSB at ff_hot (-255; +0 0.43 LSB) in the ``signoff sim``
runs, 0.29 and 0.69 LSB (+0 0.44 LSB) in the clean-clone run. At ff_hot the first refresh still moves vout by about 0.75 mV for the 15 ns it tracks o,
because the write's narrow gate opened while o still rang from the wide gate. Missed at ff_hot.
A delay that opens the wide gate before about 955 ns at ff_hot and after about 974 ns at ss_cold
would need a spread of five over the corners. The narrow gate cannot open later at ff_hot, since
its RC stage puts it at 988 ns at ss_cold against the 990 ns of the hold_opens_early_enough row.
