hold_pedestal, attempt 1: the first landing
===========================================

Row: hold_pedestal, step of vout as the hold gate opens, within +-0.29 mV (0.25 LSB) at 0.25,
0.55 and 0.85 V at every corner.

Change: none; the first cut (standard-cell gate drivers with edges of about 0.5 ns, half-size
dummies on vout switching with the gate).

Run: the settle and codes benches of the first landing, schematic, as read in the review of that
landing (the pedestal bench did not exist yet).

Figure: -0.65 mV at -255 and about 0 at +255 at tt, -0.37 mV at -255 at ss_hot. Missed.
