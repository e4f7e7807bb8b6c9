* wincyc_core: cyclic capacitor core of the two-direction DAC

.subckt wincyc_core vdd vss vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb

* sharing capacitor cx, 4 x 250 fF, top plate on the summing side
* 0.16 % over cy: the amplifier's finite gain and settling and the level-dependent injection make
* each cycle halve by 0.50045 at tt and 0.50084 at ss_cold, and the longer units bring that back
* by 0.0004 (doc/attempts/dnl_1.rst)
xcx1 xs xo cap_cmim w=12.8u l=12.82u
xcx2 xs xo cap_cmim w=12.8u l=12.82u
xcx3 xs xo cap_cmim w=12.8u l=12.82u
xcx4 xs xo cap_cmim w=12.8u l=12.82u

* feedback capacitor cy
xcy1 s y cap_cmim w=12.8u l=12.8u
xcy2 s y cap_cmim w=12.8u l=12.8u
xcy3 s y cap_cmim w=12.8u l=12.8u
xcy4 s y cap_cmim w=12.8u l=12.8u

* reference capacitor cr
xcr1 rs ro cap_cmim w=12.8u l=12.8u
xcr2 rs ro cap_cmim w=12.8u l=12.8u
xcr3 rs ro cap_cmim w=12.8u l=12.8u
xcr4 rs ro cap_cmim w=12.8u l=12.8u

* summing-side switches
* 2 um keeps each plate's RC near 2 ns at ss_cold while the channel charge stays near 1 fC
xmxsv xs p1e vsum vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmxss xs p2e s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrsv rs p1e vsum vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrss rs p2e s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* half-size dummies on the sampled plates
* they take back the charge that the vsum switches leave on the floating plate.
* a dummy on s moved the held +0 by -3.4 mV, because it switches while p2e is still partly on
xdxs xs p1eb xs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrs rs p1eb rs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset short
* both ends sit at vsum while it conducts, so an nmos alone serves. 6 um keeps the pole it
* puts in the reset loop with Cy above 200 MHz at fast, hot and 1.08 V, while its charge is
* halved away over the eight bit cycles
xmrst s pre o vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cx output-side plate
* l = 0.5 um lowers both thresholds, which matters in the dead zone near vm at ss_cold
xmxvn xo p1 vm vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmxvp xo p1b vm vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* in the loop during phase 2, so sized for about 1 kohm at ss_cold
xmxon xo p2 o vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmxop xo p2b o vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* cr reference plate
xmrvn ro selm vm vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmrvp ro selmb vm vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* vmp leaves 0.85 V of gate drive, so a short pmos reaches about 1 kohm
xmrp ro selpb vmp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cy output-side plate
* on vm during the first half of reset
xmyvn y pr vm vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmyvp y prb vm vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* cy's reset switch sits in the loop and must keep its pole above 250 MHz
xmyon y prb o vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmyop y pr o vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

.ends wincyc_core
