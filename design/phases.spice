.subckt wincyc_phases vdd vss clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb ph phb

* clock input
xclkbuf clk_i clk vdd vss sg13g2_buf_1             $ squares the 1 ns pin edge, single load on the pin
xclkinv clk_n clk_i vdd vss sg13g2_inv_1           $ phase 1 side of the ring, one gate load

* phase 1 side of the ring
xnor1 phi1e clk_n fb2 vdd vss sg13g2_nor2_1        $ phi1e, four gate loads
xearly1a early1a phi1e vdd vss sg13g2_dlygate4sd3_1    $ late fall of phi1, 0.34 ns
xearly1b early1b early1a vdd vss sg13g2_dlygate4sd3_1  $ 0.34 ns
xearly1c early1c early1b vdd vss sg13g2_dlygate4sd2_1  $ 0.17 ns, with the or gate about 1 ns in all
xor1 phi1 phi1e early1c vdd vss sg13g2_or2_2       $ phi1 rises with phi1e and falls 1 ns later, x2 for ten loads
xgap1a gap1a phi1 vdd vss sg13g2_dlygate4sd3_1     $ dead time after phi1, 0.34 ns each
xgap1b gap1b gap1a vdd vss sg13g2_dlygate4sd3_1    $ dead time
xgap1c gap1c gap1b vdd vss sg13g2_dlygate4sd3_1    $ dead time
xgap1d gap1d gap1c vdd vss sg13g2_dlygate4sd3_1    $ dead time
xgap1e gap1e gap1d vdd vss sg13g2_dlygate4sd3_1    $ dead time
xgap1f fb1 gap1e vdd vss sg13g2_dlygate4sd2_1      $ dead time, about 2 ns in all

* phase 2 side of the ring
xnor2 phi2e clk_i fb1 vdd vss sg13g2_nor2_1        $ phi2e, four gate loads
xearly2a early2a phi2e vdd vss sg13g2_dlygate4sd3_1    $ late fall of phi2, 0.34 ns
xearly2b early2b early2a vdd vss sg13g2_dlygate4sd3_1  $ 0.34 ns
xearly2c early2c early2b vdd vss sg13g2_dlygate4sd2_1  $ 0.17 ns, with the or gate about 1 ns in all
xor2 phi2 phi2e early2c vdd vss sg13g2_or2_2       $ phi2 rises with phi2e and falls 1 ns later, x2 for nine loads
xgap2a gap2a phi2 vdd vss sg13g2_dlygate4sd3_1     $ dead time after phi2, 0.34 ns each
xgap2b gap2b gap2a vdd vss sg13g2_dlygate4sd3_1    $ dead time
xgap2c gap2c gap2b vdd vss sg13g2_dlygate4sd3_1    $ dead time
xgap2d gap2d gap2c vdd vss sg13g2_dlygate4sd3_1    $ dead time
xgap2e gap2e gap2d vdd vss sg13g2_dlygate4sd3_1    $ dead time
xgap2f fb2 gap2e vdd vss sg13g2_dlygate4sd2_1      $ dead time, about 2 ns in all

* enables latched in phase 1
xlrst rst_l rst_cycle phi1 vdd vss sg13g2_dlhq_1     $ holds the cycle enables over the clk edge, minimum size
xlbit bit_l bit_cycle phi1 vdd vss sg13g2_dlhq_1     $ enable latch
xlhold hold_l hold_cycle phi1 vdd vss sg13g2_dlhq_1  $ enable latch
xlup up_l up phi1 vdd vss sg13g2_dlhq_1              $ enable latch
xldown down_l down phi1 vdd vss sg13g2_dlhq_1        $ enable latch

* previous cycle, latched in phase 2
xlrstprev rst_prev rst_l phi2 vdd vss sg13g2_dlhq_1     $ blocks pr in the first bit cycle, minimum size
xlholdprev hold_prev hold_l phi2 vdd vss sg13g2_dlhq_1  $ opens the hold at the end of the hold cycle, minimum size
xinvup up_n up_l vdd vss sg13g2_inv_1                   $ one gate load
xinvdown down_n down_l vdd vss sg13g2_inv_1             $ one gate load
xinvhold hold_prev_n hold_prev vdd vss sg13g2_inv_1     $ one gate load

* switch phases, active low
xgp1 p1_n phi1 vdd vss sg13g2_inv_1                   $ matches the gate delay of p2
xgp1e p1e_n phi1e vdd vss sg13g2_inv_1                $ matches the gate delay of p2e
xgp2 p2_n phi2 bit_l vdd vss sg13g2_nand2_1           $ phi2 in bit cycles
xgp2e p2e_n phi2e bit_l vdd vss sg13g2_nand2_1        $ phi2e in bit cycles
xgpr pr_n rst_prev phi1 rst_l vdd vss sg13g2_nand3b_1     $ phi1 in the reset cycle only
xgpre pre_n rst_prev phi1e rst_l vdd vss sg13g2_nand3b_1  $ phi1e in the reset cycle only
xgselp selp_n phi1 up_l phi2 down_l vdd vss sg13g2_a22oi_1    $ vmp side of Cr
xgselm selm_n phi1 up_n phi2 down_n vdd vss sg13g2_a22oi_1    $ vm side of Cr
xgph ph_n hold_prev_n phi2 hold_l vdd vss sg13g2_o21ai_1      $ hold from phase 1 of the hold cycle to the fall of its phi2

* output drivers
* Each true output is one stage from its node and each complement two,
* which keeps the pair within about 0.1 ns.
xdp1 p1 p1_n vdd vss sg13g2_inv_2              $ 20 fF of switch gates and wire, edge about 0.1 ns
xdp1b p1b p1_n vdd vss sg13g2_buf_2            $ 20 fF
xdp1e p1e p1e_n vdd vss sg13g2_inv_2           $ 20 fF
xdp1eb p1eb p1e_n vdd vss sg13g2_buf_2         $ 20 fF
xdp2 p2 p2_n vdd vss sg13g2_inv_2              $ 20 fF
xdp2b p2b p2_n vdd vss sg13g2_buf_2            $ 20 fF
xdp2e p2e p2e_n vdd vss sg13g2_inv_2           $ 20 fF
xdp2eb p2eb p2e_n vdd vss sg13g2_buf_2         $ 20 fF
xdpr pr pr_n vdd vss sg13g2_inv_2              $ 20 fF
xdprb prb pr_n vdd vss sg13g2_buf_2            $ 20 fF
xdpre pre pre_n vdd vss sg13g2_inv_2           $ 20 fF
xdpreb preb pre_n vdd vss sg13g2_buf_2         $ 20 fF
xdselp selp selp_n vdd vss sg13g2_inv_2        $ 20 fF
xdselpb selpb selp_n vdd vss sg13g2_buf_2      $ 20 fF
xdselm selm selm_n vdd vss sg13g2_inv_2        $ 20 fF
xdselmb selmb selm_n vdd vss sg13g2_buf_2      $ 20 fF
xdph ph ph_n vdd vss sg13g2_inv_2              $ 20 fF
xdphb phb ph_n vdd vss sg13g2_buf_2            $ 20 fF

.ends wincyc_phases
