* wincyc_bias: constant-gm reference for the core amplifier

.subckt wincyc_bias vdd vss pb

* constant-gm core
* mp1 runs at the input pair's current density (0.43 uA per square at tt), so the pair's gm follows 1/R
xmp1 pc pc vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* four times mp1, which sets gm = f(4)/R
xmp2 nb pc res res sg13_lv_pmos w=96u l=1u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
* about 7.5 kohm, 10 uA per branch at tt
xres vdd res vss rppd w=1u l=28u b=0
* l = 10 um keeps the 1:1 ratio within a few percent while the two drains sit 0.2 to 0.5 V apart
xmn1 nb nb vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 pc nb vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output branch
* pb is a separate diode outside the core loop at 20 uA. The amplifier's output swing kicks pb
* through the gate-drain capacitance of its load, and the core loop alone took about 100 ns to recover.
* twice mn1
xmn3 pb nb vss vss sg13_lv_nmos w=8u l=10u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* l = 0.5 um and fingers of 8 um like the amplifier's current sources (9 to 9.6 um), whose
* threshold grows with finger width, at the core's current density
xmpo pb pb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* start-up
* ms1 pulls pc down while nb is low, and ms2 shuts it off once the core carries current
xms1 pc start vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* strong against the pull-up, so start stays within a few mV of vss when running
xms2 start nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak pull-up, well under 1 uA
xms3 start vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends wincyc_bias
