refresh_hold, attempt 8: the narrow gate stops 25 to 29 ns after the wide gate
==============================================================================

Row: refresh_hold (0.5 LSB, at ss_hot and ff_hot), now read by the settle bench as the largest
distance of vout from the value that the fourth refresh holds, over the four refreshes after each
judged write of +255, -255 and +0, spikes included.

Change: the settling row's fix, doc/attempts/settling_4.rst: the narrow gate's delay on an NMOS
gate, a PMOS on VM beside the wide gate's ramp source, and a narrow clamp on that ramp. At ff_hot
the narrow gate now stops about 27 ns after the wide gate instead of 17, when o has recovered
from the wide gate's opening. This is the design as it stands.

Runs: ``signoff sim`` of the settle bench at ss_hot and ff_hot (schematic hold and phase
generator, extracted core and amplifier), 2026-12-25, and the whole runs named in
doc/verification.rst.

Figures (``signoff sim``): 0.205 LSB at ss_hot (+0) and 0.328 LSB at ff_hot (-255). Met.
