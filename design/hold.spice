* wincyc_hold: output hold gates and capacitor

.subckt wincyc_hold vdd vss vmp o vout ph phb phw phwb

* wide gate, opens first
* The long NMOS has the lowest threshold, so it conducts across the mid-range dead zone at
* ss_cold (about 2.1 kohm at 0.55 V). Its channel charge at low levels is large, so it opens 13
* to 29 ns before the narrow gate, which returns that charge to o at the ends of the range.
* About 1.5 kohm of rppd in series with each device sets the wide path's resistance at the fast
* corners, where the gates alone are a few hundred ohm and a full-scale step overshot by 12 to
* 22 %. Each resistor sits on the side that is its device's source on a step up, so it softens
* the pull on o there; on a step down into the mid range neither device is degenerated, which
* at ss_cold would turn the NMOS off.
xmwn o phw wide_n vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.24p ad=1.52p ps=14.24u pd=9.52u
xrwn wide_n vout vss rppd w=2u l=11.2u b=0
xrwp o wide_p vss rppd w=2u l=11.2u b=0
xmwp wide_p phwb vout vmp sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* narrow gate, opens last
* Minimum length carries the least charge for its conductance. About 1.5 kohm at 0.25 V and
* 1.7 kohm at 0.85 V at ss_cold, so the wide gate's charge is returned in 12 ns. The NMOS's
* overlap charge balances the PMOS's channel charge at 0.85 V.
xmnn o ph vout vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnp o phb vout vmp sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.48p ps=6.36u pd=3.26u

* PMOS wells on vmp
* vout rises above vmp only while a full-scale step up overshoots, by up to about 55 mV at
* ff_cold, which leaves the drain junctions far below conduction. vmp must be up no later than
* vdd, or the junctions at o and vout would conduct into an unpowered well. Against a well on vdd
* the body effect is smaller (a third more conductance at 0.70 V at ss_cold, where the NMOS is
* off) and the junction leakage into vout, which follows the width, 40 % lower (0.07 nA per um at
* ff_hot). No NMOS is on at vout through the hold, since its gate current would flow into vout
* (several nA at ff_hot).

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
