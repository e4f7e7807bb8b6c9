full_scale_drift, attempt 1: the first landing
==============================================

Row: full_scale_drift, largest spread of the held +255 or -255 over 1.08 and 1.32 V, -40 and
125 C and 1.2 V at 27 C, on the corner's process, at most 1.5 LSB at tt, ss_hot and ff_cold.

Change: none; the first cut, with the drift bench reading -255 right after +255.

Run: the whole ``.ci/run`` of the first landing on a clean clone (2026-12-23), drift bench,
schematic with estimated wire and plate loads.

Figure: 1.88, 1.56 and 3.11 LSB at tt, ss_hot and ff_cold (1.56 at ss_cold, which the row does
not name). Missed. The held -255 rose by 2 to 4 mV at 125 C.
