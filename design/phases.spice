* wincyc_phases: non-overlapped switch phases from the sequencer's cycle enables

.subckt wincyc_phases vdd vss pb vm clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb ph phb phw phwb busy

* non-overlap ring
* phase 1 is clk high. Each early phase falls about 1 ns before its late copy, and the
* next phase waits about 2 ns after the late one, set by rppd and cap_cmim stages.
xclkn clk_n clk vdd vss sg13g2_inv_1                  $ one of the two gate loads on the clk pin
xnor1 phi1e clk_n dead2 vdd vss sg13g2_nor2_1         $ phi1e
xnor2 phi2e clk dead1 vdd vss sg13g2_nor2_1           $ phi2e
* about 10 kohm and 140 fF, the late phases fall about 1 ns after the early ones
xrlate1 phi1e late1 vss rppd w=0.5u l=19u b=0
xclate1 late1 vss cap_cmim w=9.6u l=9.6u
xrlate2 phi2e late2 vss rppd w=0.5u l=19u b=0
xclate2 late2 vss cap_cmim w=9.6u l=9.6u
xor1 phi1 phi1e late1 vdd vss sg13g2_or2_1            $ phi1, rises with phi1e
xor2 phi2 phi2e late2 vdd vss sg13g2_or2_1            $ phi2, rises with phi2e
* about 10 kohm and 150 fF, so about 2 ns of dead time after each late phase
xrdead1 phi1 dead1 vss rppd w=0.5u l=19u b=0
xcdead1 dead1 vss cap_cmim w=10u l=10u
xrdead2 phi2 dead2 vss rppd w=0.5u l=19u b=0
xcdead2 dead2 vss cap_cmim w=10u l=10u

* cycle enables
* The sequencer moves each enable 0 to 5 ns after the clk edge opposite to the phase it
* gates, so it never changes while that phase is open and no latch is needed. About 25 kohm
* and 200 fF add 3 to 4 ns more, so an enable that follows the rising edge waits for the
* phase-2 pair to fall.
xrrst rst_cycle rst_d vss rppd w=0.5u l=47u b=0
xcrst rst_d vss cap_cmim w=11.5u l=11.5u
xrbit bit_cycle bit_d vss rppd w=0.5u l=47u b=0
xcbit bit_d vss cap_cmim w=11.5u l=11.5u
xrhold hold_cycle hold_d vss rppd w=0.5u l=47u b=0
xchold hold_d vss cap_cmim w=11.5u l=11.5u
xrup up up_d vss rppd w=0.5u l=47u b=0
xcup up_d vss cap_cmim w=11.5u l=11.5u
xrdown down down_d vss rppd w=0.5u l=47u b=0
xcdown down_d vss cap_cmim w=11.5u l=11.5u
xupn up_n up_d vdd vss sg13g2_inv_1
xdownn down_n down_d vdd vss sg13g2_inv_1

* gated phases, active low
xgp1 p1_n phi1 vdd vss sg13g2_inv_1                   $ one gate delay, like the nand of p2
xgp1e p1e_n phi1e vdd vss sg13g2_inv_1
xgp2 p2_n phi2 bit_d vdd vss sg13g2_nand2_1           $ bit cycles
xgp2e p2e_n phi2e bit_d vdd vss sg13g2_nand2_1
xgpr pr_n phi2 rst_d vdd vss sg13g2_nand2_1           $ reset in phase 2 of cycle 0
xgpre pre_n phi2e rst_d vdd vss sg13g2_nand2_1
xgselp selp_n phi1 up_d phi2 down_d vdd vss sg13g2_a22oi_1    $ cr on vmp
xgselm selm_n phi1 up_n phi2 down_n vdd vss sg13g2_a22oi_1    $ cr on vm

* hold phase
* ph opens 30 to 37 ns after the hold cycle's falling clk edge, so the gate is open 10 ns or
* more before the next cycle. The delay starts from clk_n rather than phi2, so the dead time's
* spread stays out of it.
xghold2 hold2_n hold_d clk_n vdd vss sg13g2_nand2_1
* About 63 kohm into an NMOS gate of 58 um2 (about 0.8 pF in inversion). The gate carries less
* charge at the slow process, whose oxide is thicker and whose threshold is higher, which offsets
* the slow passives, so the delay spreads about 7 ns over the corners where a cap_cmim gave 14.
* At the fast corners o has then recovered from the wide gate's opening when ph opens.
xrhdly hold2_n hdly vss rppd w=0.5u l=119u b=0
xchdly vss hdly vss vss sg13_lv_nmos w=7.6u l=7.6u ng=1
xhsq1 hdly_n hdly vdd vss sg13g2_inv_1                $ squares the slow ramp
xhsq2 hdly_sq hdly_n vdd vss sg13g2_inv_1
* The narrow gate closes with hold_d in a conversion that a write started (busy high). In a
* refresh it closes about 6 ns after the hold cycle's falling clk edge, because o moves by a few
* tenths of a mV at that edge and vout would follow it out and back; the narrow gate then has
* 24 to 31 ns to correct the droop. It opens on hdly_sq in both, and second_dly returns before
* hdly_sq does, so it cannot close again after the hold cycle.
* about 45 kohm and 200 fF
xrsecond hold2_n second_dly vss rppd w=0.5u l=84u b=0
xcsecond second_dly vss cap_cmim w=11.5u l=11.5u
xgwrite write_close_n hold_d busy vdd vss sg13g2_nand2_1
xgclose close write_close_n second_dly vdd vss sg13g2_nand2_1
xgph ph_n close hdly_sq vdd vss sg13g2_nand2_1

* switch drivers
* Each true phase is one stage from its gate and its complement one stage later, so a
* pair is within about 0.05 ns.
xdp1 p1 p1_n vdd vss sg13g2_inv_2                     $ 45 fF of switch gates and wire
xdp1b p1b p1 vdd vss sg13g2_inv_2
xdp1e p1e p1e_n vdd vss sg13g2_inv_1                  $ 15 fF
xdp1eb p1eb p1e vdd vss sg13g2_inv_1
xdp2 p2 p2_n vdd vss sg13g2_inv_2                     $ 45 fF
xdp2b p2b p2 vdd vss sg13g2_inv_2
xdp2e p2e p2e_n vdd vss sg13g2_inv_1                  $ 15 fF
xdp2eb p2eb p2e vdd vss sg13g2_inv_1
xdpr pr pr_n vdd vss sg13g2_inv_2                     $ 40 fF
xdprb prb pr vdd vss sg13g2_inv_2
xdpre pre pre_n vdd vss sg13g2_inv_1                  $ 10 fF
xdpreb preb pre vdd vss sg13g2_inv_1
xdselp selp selp_n vdd vss sg13g2_inv_1               $ 10 fF
xdselpb selpb selp vdd vss sg13g2_inv_1
xdselm selm selm_n vdd vss sg13g2_inv_2               $ 30 fF
xdselmb selmb selm vdd vss sg13g2_inv_2

* hold gate drivers
* Each gate closes on a slower edge (60 to 100 kohm, about 4 to 5 ns at tt) than it opens (45 to
* 50 kohm), which softens the pull on o as a step starts and keeps the opening on time. Closing
* edges of 10 ns starved the gates at ss_cold, where a step to 0.70 V ended 90 mV short. The
* capacitors make each complement's load about equal to its gate's, so the edges cross together.
xdph ph_drive ph_n vdd vss sg13g2_inv_1
xmphu ph_up ph_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrphu ph_up ph vss rppd w=0.5u l=190u b=0
xmphd ph_down ph_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrphd ph_down ph vss rppd w=0.5u l=84u b=0
xcph ph vss cap_cmim w=5u l=5u
xmphbu phb_up ph_drive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrphbu phb_up phb vss rppd w=0.5u l=84u b=0
xmphbd phb_down ph_drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrphbd phb_down phb vss rppd w=0.5u l=190u b=0
xcphb phb vss cap_cmim w=5u l=5u

* wide gate drivers
* The wide gate closes with hold_d and opens once wide_ramp, charged from the hold cycle's
* falling clk edge, reaches an NMOS threshold: about 24 ns after that edge at ss_cold, 11 ns at
* ss_hot, 6 to 7 ns at tt and at the slow process and 1.32 V, and 3 ns at the fast corners
* (phases bench), and only in a conversion that a write started (busy high). At ss_cold o settles
* from the 3 pF with a time constant of 8 to 10 ns and the narrow gate cannot follow it in the mid
* range, so the wide gate conducts until vout has tracked o. Elsewhere o still rings
* after the wide gate opens, while o may still move from the clock edge, so it opens early and the
* narrow gate, open 25 to 29 ns longer there, takes vout to the level that a refresh then finds.
* An RC stage spreads only 1.6 times over the corners. A refresh finds vout already at its code,
* so the narrow gate alone corrects the droop. hdly_sq keeps it open when clk rises at the end of
* the hold cycle while hold_d is still high.
xgw1 wide_hold_n hold_d hdly_sq vdd vss sg13g2_nand2_1
* A quarter of the bias block's pb diode, about 5 uA at tt, and a PMOS whose gate sits on VM,
* which conducts as the wide NMOS does at VM, so it adds little at 1.08 V and the slow process
* and several uA wherever the NMOS is strong. Both are steered to vss outside the ramp. The
* sources stay saturated on both paths, since a gate switching from triode kicked pb by several
* mV and o with it.
xmwsource wide_source pb vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmwboost wide_source vm vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmwdump wide_source hold2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwswitch wide_ramp hold2_n wide_source vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwreset wide_ramp hold2_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcwide wide_ramp vss cap_cmim w=11u l=11u
* Holds the ramp a little above the trip point, so both sources stay saturated. Its channel is
* as short as the sense device's, whose threshold is the higher one in this process, and 0.15 um
* wide, so it takes a few per cent of the ramp's current before the trip; a 1 / 0.5 um diode
* conducted first and held the ss_cold delay back by 12 ns.
xmwclamp wide_ramp wide_ramp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* An NMOS threshold rather than half the supply ends the ramp, so the slow corner's higher
* threshold lengthens the delay as its smaller current does.
xmwsense wide_go wide_ramp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwload wide_go vss vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgw2 wide_busy_n wide_go busy vdd vss sg13g2_nand2_1
xgw3 phw_drive wide_hold_n wide_busy_n vdd vss sg13g2_nor2_1
xdphw phw_n phw_drive vdd vss sg13g2_inv_1
xmphwu phw_up phw_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrphwu phw_up phw vss rppd w=0.5u l=114u b=0
xmphwd phw_down phw_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrphwd phw_down phw vss rppd w=0.5u l=95u b=0
xmphwbu phwb_up phw_drive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrphwbu phwb_up phwb vss rppd w=0.5u l=95u b=0
xmphwbd phwb_down phw_drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrphwbd phwb_down phwb vss rppd w=0.5u l=114u b=0
xcphwb phwb vss cap_cmim w=7u l=7u

* estimated wire loads of the ring and delay nodes
cwphi1 phi1 vss 5f
cwphi2 phi2 vss 5f
cwphi1e phi1e vss 5f
cwphi2e phi2e vss 5f

.ends wincyc_phases
