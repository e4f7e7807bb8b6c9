refresh_hold, attempt 2: gate opened early, slower matched drivers, dummies with the gate
=========================================================================================

Row: refresh_hold (0.5 LSB, 0.59 mV, at ss_hot).

Change: ``ph`` and ``phb`` driven by matched inverters through 15 kohm of rppd (edges of about
0.5 ns at the gate), the gate opening about 20 ns before the 1.0 us point from an rppd and
cap_cmim delay, and half-size dummies on vout switching at the same time as the gate.

Run: ``signoff sim`` of the pedestal bench at tt and levels 0.25, 0.55 and 0.85 V, working copy,
schematic. The bench holds a steady amplifier output, closes and reopens the gate once, and
prints ``refresh_spike_mv``, the largest excursion of vout around the refresh, which is what the
refresh row sees in each refresh.

Figure: spikes of 2.0, 1.2 and 2.2 mV (1.7, 1.0 and 1.9 LSB); pedestal -0.37, +0.33 and +0.32 mV.
Missed. Removing the dummies gave a pedestal of -4.4 to +2.3 mV, and dummies on the o side
alone gave spikes of 6.3 mV, so both were dropped.
