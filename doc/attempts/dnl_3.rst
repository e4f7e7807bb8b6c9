dnl, attempt 3: Cx units 0.2 % longer than Cy's
================================================

Row: dnl (0.5 LSB over all codes with 3-sigma capacitor and offset mismatch, model, every corner).

Change: the four Cx units 12.8 x 12.825 um, the next step of the 5 nm grid after attempt 2.

Runs: a working copy with the change, ``signoff sim signoff/wincyc.toml model`` at tt and
ss_cold, and ``signoff run signoff/wincyc_core.toml``, core and amplifier extracted.

Figures: halving factor 0.50000 at tt and 0.50028 at ss_cold; DNL with 3-sigma mismatch 0.220
and 0.404 LSB, met. The core_ratio row of the drawn core, which holds the extracted Cx/Cy within
0.2 % of one, read 0.198 to 0.223 % over tt, ss_hot and ff_cold and was missed. The change was
not kept, so that every row met before stays met; attempt 2 is the design as it stands. Note that the halving factor moved by 2e-4 at ss_cold for a change that lowers it by
1e-4 from the capacitors alone: the factor is read from differences of a few mV at the end of a
conversion of +1, and its estimate scatters by about 1e-4 between such runs, which is about
0.05 LSB of DNL. Meeting the row with margin needs a faster phase-2 settling at ss_cold (the
residual in a real conversion is 6.9e-4 to 8.7e-4 there), not a larger trim alone.
