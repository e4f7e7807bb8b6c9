* wincyc_amp: two-stage Miller amplifier of the cyclic core

.subckt wincyc_amp vdd vss pb inp inn o

* fingers stay at 10 um or less, the kit's limit. Past about 16 um a finger the pmos model's
* threshold climbs (0.47 V at 27 um against 0.36 V at 4 um) and breaks the mirrors from pb.

* tail
* twice the bias output diode, 40 uA at tt
xmt tail pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=5 as=10.56p ad=10.56p ps=59.8u pd=59.8u

* input pair
* 0.43 uA per square like the bias core, so gm tracks 1/R; 48 um2 each for offset
xm1 diode inn tail tail sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xm2 first inp tail tail sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

* cascoded mirror load
* the nmos here have an intrinsic gain near 30, so the cascode carries the first stage's gain
* wide and short for a low gate voltage, leaving about 0.15 V across the mirror
xm3c diode cascode diode_low vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm4c first cascode first_low vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 26 um2 and source resistors cut the mirror's share of the offset, while its pole stays near 80 MHz
xm3 diode_low diode diode_source vss sg13_lv_nmos w=16u l=1.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm4 first_low diode first_source vss sg13_lv_nmos w=16u l=1.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* about 4.4 kohm, 0.09 V at tt: enough to cut the mirror's effective gm, and low enough that xm6
* can run at a lower overdrive and keep its gain at 0.25 V and 125 C (doc/attempts/full_scale_drift_6.rst)
xr3 diode_source vss vss rppd w=1u l=16u b=0
xr4 first_source vss vss rppd w=1u l=16u b=0

* cascode gate
* a quarter-size replica of the cascode plus a resistor, so the mirror's headroom is set by I*R
* a quarter of the bias output diode, 5 uA
xmb cascode pb vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* about 70 kohm
xrb cascode cascode_foot vss rppd w=0.5u l=130u b=0
* the cascode's current density
xmd cascode_foot cascode_foot vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage
* 0.5 um keeps its gate capacitance, which loads the first stage's output behind the nulling
* resistor, small enough for 60 degrees in reset at ff_cold (at 1 um it left 58, doc/attempts/stability_3.rst);
* W/L of 36 keeps it saturated at 0.25 V out at 125 C; 18 um holds the full-scale drift on the ff
* process to 1.4 LSB, where 22.5 um, nearer the mirror's diode voltage, gave 1.9
xm6 o first vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
* nine times the bias output diode, 180 uA at tt
xm7 o pb vdd vdd sg13_lv_pmos w=216u l=0.5u ng=24 as=43.74p ad=41.04p ps=243.72u pd=225.12u

* miller compensation
* the zero sits near 60 MHz, close to the crossover, and buys back the mirror pole's phase
xrz first comp vss rppd w=1u l=18u b=0
* 0.72 pF, GBW about 45 MHz at the slow corners; more slows the slewing of phase 2 past the
* phase-2 residual's limit at ss_cold (doc/attempts/stability_1.rst)
xcc comp o cap_cmim w=22u l=22u

.ends wincyc_amp
