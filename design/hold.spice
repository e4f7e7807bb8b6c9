* wincyc_hold: output hold gate and capacitor

.subckt wincyc_hold vdd vss o vout ph phb phd phdb

* hold gate
* about 3 kohm at ss_cold with l = 0.5 um, so 3 pF settles in a tenth of the hold cycle
xmhn o ph vout vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmhp o phb vout vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* half-size dummy gate on vout
* clocked in antiphase, it takes back the channel charge that the gate leaves on vout
xdhn vout phdb vout vss sg13_lv_nmos w=4.24u l=0.5u ng=2 as=1.44p ad=0.81p ps=9.84u pd=5.0u
xdhp vout phd vout vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* hold capacitor, 8 x 250 fF
xch1 vout vss cap_cmim w=12.8u l=12.8u
xch2 vout vss cap_cmim w=12.8u l=12.8u
xch3 vout vss cap_cmim w=12.8u l=12.8u
xch4 vout vss cap_cmim w=12.8u l=12.8u
xch5 vout vss cap_cmim w=12.8u l=12.8u
xch6 vout vss cap_cmim w=12.8u l=12.8u
xch7 vout vss cap_cmim w=12.8u l=12.8u
xch8 vout vss cap_cmim w=12.8u l=12.8u

* estimated wire load
cpv vout vss 15f

.ends wincyc_hold
