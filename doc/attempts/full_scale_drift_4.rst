full_scale_drift, attempt 4: output NMOS shorter or wider, amplifier alone
=========================================================================

Row: full_scale_drift (1.5 LSB at tt, ss_hot and ff_cold).

Change: the output NMOS xm6 at 24 um x 0.5 um, 32 um x 0.5 um and 36 um x 0.75 um, against
24 um x 1 um.

Run: a DC sweep of bias and amplifier alone at tt, the non-inverting input at VSUM and the
inverting input swept, giving the open-loop gain and the input that holds the output at 0.25,
0.55 and 0.85 V, at -40, 27 and 125 C (ngspice, kit models, schematic; the deck was not kept).

Figure: with 24 um x 1 um the gain at 0.25 V is 1942 at -40 C and 152 at 125 C, against 700 to
900 elsewhere at 125 C, and the input needed for 0.25 V moves by 0.62 mV over temperature
(0.06 mV at 0.85 V). This is the -255's drift: with a feedback factor near one half it is
about 1.2 mV at the output, and the hold's leakage adds about 0.4 mV (doc/failures.rst). The
shorter or wider devices raise the gain at 0.25 V and 125 C to about 400, but the input for
0.55 V then moves by 1.0 to 1.5 mV over temperature, because xm6's gate no longer follows the
mirror's diode voltage, and the input for 0.25 V moves by 0.8 to 1.5 mV, more than before.
Not kept. The row needs an output stage whose headroom at 0.25 V does not fall at 125 C
without breaking that tracking (for example a mirror whose diode carries the same current
density as xm6), which is not built yet.
