hold_pedestal, attempt 3: dummies delayed by 2 ns at both edges
===============================================================

Row: hold_pedestal (+-0.29 mV at 0.25, 0.55 and 0.85 V, every corner).

Change: gate drivers through 45 kohm (edges of about 1.5 ns), dummies switched 2 ns after the
gate at both edges. The same change as refresh_hold attempt 3.

Run: ``signoff sim`` of the pedestal bench at tt, working copy, schematic.

Figure: +0.05, +0.16 and +0.17 mV: met at tt, but the opening spike rose to 4.3 mV, which the
refresh and settling rows see, so the change was not kept.
