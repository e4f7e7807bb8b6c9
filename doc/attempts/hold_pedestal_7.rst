hold_pedestal, attempt 7: the wide gate's delay from a bias-current ramp
========================================================================

Rows: hold_pedestal and hold_pedestal_refresh (+-0.29 mV, 0.25 LSB, at every corner near 0.25,
0.55 and 0.85 V), read as in attempt 5.

Change: from attempt 6, the wide gate opens when a quarter of the bias block's pb current,
started at the hold cycle's falling clk edge, has charged 110 fF to an NMOS threshold, about
26 ns after the edge at ss_cold and 7 ns at ff_hot, with its opening edges as in attempt 5. This
is the design as it stands.

Runs: the whole ``signoff run`` of signoff/wincyc.toml on the working tree of 2026-12-25 and the
clean-clone run of doc/verification.rst (schematic hold and phase generator, extracted core and
amplifier).

Figures (clean-clone run): after a write -0.71 mV at ss_cold and 0.55 V, -0.37 mV at ss_hot and
0.55 V, +0.40 mV at ff_cold and 0.25 V, +0.57 mV at ff_hot and 0.25 V; every other corner and
level within +-0.29 mV (+0.28 mV at ff_cold and 0.85 V). In a refresh -0.62 mV at ss_cold and
0.55 V, every other within +-0.23 mV. Missed. In the mid range at the slow corners the wide gate's charge stays on vout,
since the narrow gate is near threshold there; at the fast corners o still rings from the wide
gate's opening when the narrow gate opens. A gate whose conductance does not depend on the level
(a gate held one supply above the signal) was not tried: its gate would stand up to 2.2 V above
the substrate, beyond the 1.65 V that the kit gives for sg13_lv devices.
