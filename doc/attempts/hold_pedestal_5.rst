hold_pedestal, attempt 5: the two-gate hold, read before the first gate opens
============================================================================

Rows: hold_pedestal and hold_pedestal_refresh (+-0.29 mV, 0.25 LSB, at every corner near 0.25,
0.55 and 0.85 V).

Change: none to the circuit. The rows now read the held vout against o 1 ns before the first
gate's drive falls through 90 % of the supply (the wide gate's after a write), so the wide gate's
charge counts; before, they took the tracked level when the narrow gate opened, about 22 ns after
the wide gate, and its charge cancelled out of both readings.

Runs: ``signoff sim`` of the pedestal bench at tt, ss_cold and ff_hot at the three levels, on the
tree of 2026-12-25 with the two-gate hold of the previous landing (schematic hold and phase
generator, extracted core and amplifier).

Figures: after a write -0.53 mV at ss_cold and 0.55 V and +0.31 mV at ff_hot and 0.25 V; in a
refresh -0.63 mV at ss_cold and 0.55 V; every other level and corner run within +-0.23 mV. At
ss_cold the wide gate's opening moves vout by about -0.75 mV in the mid range and the narrow gate,
near threshold there, does not bring it back. Missed.
