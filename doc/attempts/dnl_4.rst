dnl, attempt 4: the amplifier drawn with wider fingers, its bias diode to match
===============================================================================

Row: dnl (0.5 LSB at the worst corner, 3-sigma capacitor and offset mismatch, model).

Change: no change aimed at this row. The amplifier was drawn with fingers of 8 to 9.6 um (61 MOS
extracted instead of 124, for CI's CPU budget), the bias block's output diode was drawn with
fingers of 8 um so that the amplifier's currents match their design values again, and the hold's
wide gate opens on a bias-current ramp. The Cx units stay 0.16 % longer than Cy's. This is the
design as it stands.

Runs: the whole ``signoff run`` of signoff/wincyc.toml on a clean clone of commit ca977ed on
2026-12-25 (the run record of doc/verification.rst), and two ``signoff sim`` runs of the model at
ss_cold and ff_cold on working copies before it.

Figures: 0.5286 LSB at ss_cold (halving factor of the +1 conversion 0.500530) and 0.5137 LSB at
ff_hot (0.499466); 0.26 to 0.28 LSB at tt, ss_hot and ff_cold. The same model at ss_cold gave
0.4956 LSB (0.500476) on a working copy with a leaner phase generator, and that generator gave
0.51 LSB at ff_cold (0.500554). A halving factor read from one conversion of +1 moves by 3e-4 to
6e-4 with changes to the phase generator and the amplifier that leave every other figure within
noise, against the 1e-3 of halving factor that the whole row allows, so the row's margin with
the Cx trim was smaller than that scatter. Missed at ss_cold and ff_hot. The plan's fix is equal
Cx and Cy units with a halving factor within 3e-4 of 0.5 at every corner, which is the next
piece of work.
