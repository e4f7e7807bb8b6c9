hold_pedestal, attempt 4: dummies delayed at the closing only, 4.24 um NMOS dummy
================================================================================

Row: hold_pedestal (+-0.29 mV at 0.25, 0.55 and 0.85 V, every corner).

Change: the dummies switch with the gate's opening and 2 ns after its closing; NMOS dummy
first 4 um, then 4.24 um. This is the design as it stands.

Runs: ``signoff sim`` of the pedestal bench; with 4 um at tt on a working copy of the schematic,
with 4.24 um at every corner on the extracted core and amplifier.

Figures: 4 um at tt: -0.49, -0.03 and +0.05 mV. 4.24 um: tt -0.16, +0.19 and +0.14 mV;
ss_hot +0.13, +0.21 and +0.28 mV; ss_cold +0.12, +0.24 and +0.28 mV; ff_cold -0.54, +0.05 and
+0.07 mV. After the amplifier change of full_scale_drift attempt 6, in the whole ``signoff run``
of the working tree on 2026-12-24: tt -0.16, +0.17 and +0.13 mV; ss_hot +0.10, +0.17 and +0.28 mV;
ss_cold +0.12, +0.23 and +0.28 mV; ff_cold -0.54, +0.06 and +0.07 mV. Met at tt, ss_hot and
ss_cold; missed at ff_cold at 0.25 V, where the gate's NMOS is strongest. A wider NMOS dummy
raises every figure at 0.25 V together: at 0.25 V the corners spread over 0.66 mV (-0.54 at
ff_cold to +0.12 at ss_cold), wider than the 0.58 mV window, so no dummy width meets the row
there; what differs between the corners (the gate edge's speed and so how the channel charge
splits between o and vout) has to change first.
