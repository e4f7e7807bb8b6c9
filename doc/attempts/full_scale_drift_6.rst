full_scale_drift, attempt 6: the same with less change to the mirror
====================================================================

Row: full_scale_drift (1.5 LSB at tt, ss_hot and ff_cold).

Change: the mirror's source resistors from 22 um to 16 um of rppd (about 4.4 kohm), the output
NMOS xm6 from 24 um to 36 um at 1 um, the Miller capacitor from 21 um to 22 um square (0.72 pF).
The resistors and the capacitor stand; the output NMOS is now 18 by 0.5 um
(doc/attempts/stability_3.rst).

Runs: the amplifier-alone DC sweep of attempt 4, then on a working copy with the amplifier redrawn
and extracted, ``signoff sim`` of stability and step at tt, ss_cold and ff_cold, amp_offset (30
samples) and drift at its three corners, 2026-12-24.

Figures: drift 1.07, 0.94 and 1.49 LSB at tt, ss_hot and ff_cold (zero drift 0.11, 0.22 and 0.20
LSB); phase margin 65.3 degrees at ff_cold and 64.9 at ff_cold moved to 125 C and 1.08 V; phase2
residual 6.9e-5 at ss_cold; offset sigma 0.55 mV. Met at all three corners, at ff_cold by 0.01 LSB.
What is left at ff_cold is mostly the hold's leakage at 125 C (1.6 to 2.5 mV/us on vout at ff,
1.32 V, from the PMOS diffusions along their gates), which the held -255 integrates for the
0.88 us between the gate's opening and the read.
