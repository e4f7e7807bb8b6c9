refresh_hold, attempt 1: the first landing
==========================================

Row: refresh_hold, movement of the held output over four refreshes, at most 0.5 LSB at ss_hot.

Change: none; the first cut. The hold gate opened on the 1.0 us clock edge itself, its gate was
driven by standard-cell inverters with edges of about 0.5 ns, and half-size dummies on vout
switched with the gate.

Run: the whole ``.ci/run`` of the first landing on a clean clone (2026-12-23), refresh bench,
schematic with estimated wire and plate loads.

Figure: 2.10 LSB at ss_hot. Each refresh closes and reopens the gate, and the opening spike of
about 2.5 mV lands inside the idle hold window. Missed.
