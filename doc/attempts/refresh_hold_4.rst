refresh_hold, attempt 4: dummies delayed at the closing only, wider NMOS dummy
=============================================================================

Row: refresh_hold (0.5 LSB, 0.59 mV, at ss_hot).

Change: from attempt 3, the dummies switch with the gate's opening and 2 ns after its closing,
and the NMOS dummy is 4.24 um (first with the half-size 4 um, then 4.24 um). This is the design
as it stands.

Runs: ``signoff sim`` of the pedestal bench at tt, levels 0.25, 0.55 and 0.85 V; and the refresh
bench at tt and ss_hot (extracted core and amplifier).

Figures: with the 4 um dummy, spikes of 2.1, 0.82 and 1.6 mV and pedestal -0.49, -0.03 and
+0.05 mV (working copy, schematic). With 4.24 um, spikes of 1.82, 0.99 and 1.75 mV and pedestal
-0.16, +0.19 and +0.14 mV (pedestal bench, tt, extracted core and amplifier). refresh bench:
1.77 LSB at tt and 1.73 LSB at ss_hot (``signoff sim`` and a whole ``signoff run`` of the working
tree, 2026-12-24), and 1.38 LSB at ss_hot once the amplifier had changed for the drift
(full_scale_drift attempt 6). Missed. What is left is the closing spike: as the gate's
channel forms it draws charge from both o and vout, and the dummy, released 2 ns later, cannot
cancel a transient that is over by then.
