hold_pedestal, attempt 2: matched drivers through 15 kohm, dummies with the gate
================================================================================

Row: hold_pedestal (+-0.29 mV at 0.25, 0.55 and 0.85 V, every corner).

Change: ``ph`` and ``phb`` from matched inverters through 15 kohm of rppd, half-size dummies on
vout switching with the gate. The same change as refresh_hold attempt 2.

Run: ``signoff sim`` of the pedestal bench at tt, working copy, schematic.

Figure: -0.37, +0.33 and +0.32 mV. Missed at all three levels.
