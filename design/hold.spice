* wincyc_hold: output hold gates and capacitor

.subckt wincyc_hold vdd vss o vout ph phb phw phwb

* wide gate, opens first
* The long NMOS has the lowest threshold, so it conducts across the mid-range dead zone at
* ss_cold (about 2 kohm at 0.55 V). Its channel charge at low levels is large, so it opens about
* 28 ns before the narrow gate, which returns that charge to o.
* About 1.5 kohm of rppd in series sets the wide path's resistance at the fast corners, where the
* gate alone is a few hundred ohm and o, pulled hard by the 3 pF, overshot a full-scale step by
* 13 to 20 %. At ss_cold the gate's own resistance dominates.
xrw o wide vss rppd w=2u l=11.2u b=0
xmwn wide phw vout vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.24p ad=1.52p ps=14.24u pd=9.52u
xmwp wide phwb vout vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* narrow gate, opens last
* Minimum length carries the least charge for its conductance. About 2.3 kohm at 0.25 V and
* 2.4 kohm at 0.85 V at ss_cold, so the wide gate's charge is returned in 25 ns.
xmnn o ph vout vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnp o phb vout vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* no dummies
* An NMOS held on through the hold passes its gate current into vout (several nA at ff_hot), and
* every PMOS on vout adds about 0.12 nA per um of width from its n-well, so the 5 um of PMOS
* gates are all that vout carries.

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
