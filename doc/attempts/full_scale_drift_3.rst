full_scale_drift, attempt 3: second-stage NMOS doubled
======================================================

Row: full_scale_drift (1.5 LSB at tt, ss_hot and ff_cold).

Change: the amplifier's output NMOS (xm6) from 24 um to 48 um at 1 um, to lower its saturation
voltage at 0.25 V, the bottom of the output range.

Run: ``signoff sim`` of a temporary whole-circuit tracking bench (-255 to +255 and back) at tt
and ss_hot, working copy, schematic. The bench is not kept.

Figure: from tt to ss_hot the held -255 moved by -0.7 mV and the +255 by -1.33 mV, against
+1.0 and +0.28 mV without the change, so the largest move did not fall; every code shifted by
-1.5 to -3 mV, since xm6's gate no longer sits at the mirror's diode voltage, and the phase
margin at ff_cold fell to 60.3 degrees. Not kept.
