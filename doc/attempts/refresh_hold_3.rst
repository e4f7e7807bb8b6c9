refresh_hold, attempt 3: dummies delayed by 2 ns at both edges
==============================================================

Row: refresh_hold (0.5 LSB, 0.59 mV, at ss_hot).

Change: from attempt 2, the gate drivers through 45 kohm (gate edges of about 1.5 ns) and the
dummies switched 2 ns after the gate at both its closing and its opening, from an rppd and
cap_cmim delay, so that each takes its charge after the gate's channel has gone.

Run: ``signoff sim`` of the pedestal bench at tt, levels 0.25, 0.55 and 0.85 V, working copy,
schematic.

Figure: spikes of 4.3, 1.8 and 2.0 mV; pedestal +0.05, +0.16 and +0.17 mV. The pedestal was the
best of all attempts, but at the opening vout took the gate's charge for 2 ns before the dummy
took it back, so the opening spike doubled. Missed.
