* wincyc: two-direction cyclic switched-capacitor DAC, top level

.include bias.spice
.include amp.spice
.include core.spice
.include hold.spice
.include phases.spice

.param seqdelay=1n

.subckt wincyc vdd vss vm vmp vsum clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 code8 busy vout

* analog blocks
xbias vdd vss pb wincyc_bias
xamp vdd vss pb vsum s o wincyc_amp
xcore vdd vss vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core
xhold vdd vss o vout ph phb wincyc_hold
xphases vdd vss clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb ph phb wincyc_phases

* input buffers
xbclk clk_in clk vdd vss sg13g2_buf_1
xbrst rst_n_in rst_n vdd vss sg13g2_buf_1
xbload load_in load vdd vss sg13g2_buf_1
xbc0 code0_in code0 vdd vss sg13g2_buf_1
xbc1 code1_in code1 vdd vss sg13g2_buf_1
xbc2 code2_in code2 vdd vss sg13g2_buf_1
xbc3 code3_in code3 vdd vss sg13g2_buf_1
xbc4 code4_in code4 vdd vss sg13g2_buf_1
xbc5 code5_in code5 vdd vss sg13g2_buf_1
xbc6 code6_in code6 vdd vss sg13g2_buf_1
xbc7 code7_in code7 vdd vss sg13g2_buf_1
xbc8 code8_in code8 vdd vss sg13g2_buf_1

* sequencer
* d_cosim takes a vector msb first, so the lists read clk, rst_n, load, code8 to code0
aread [clk_in rst_n_in load_in code8_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in code0_in]
+ [dclk drst_n dload dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] wincyc_to_logic
aseq [dclk drst_n dload dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dbusy drst_cycle dbit_cycle dhold_cycle dup ddown] wincyc_sequencer
adrive [dbusy drst_cycle dbit_cycle dhold_cycle dup ddown]
+ [busy_raw rst_raw bit_raw hold_raw up_raw down_raw] wincyc_to_analog

* enable and busy buffers
xbbusy busy busy_raw vdd vss sg13g2_buf_2
xbrc rst_cycle rst_raw vdd vss sg13g2_buf_1
xbbc bit_cycle bit_raw vdd vss sg13g2_buf_1
xbhc hold_cycle hold_raw vdd vss sg13g2_buf_1
xbup up up_raw vdd vss sg13g2_buf_1
xbdn down down_raw vdd vss sg13g2_buf_1

.ends wincyc

* bridges at the logic boundary, with explicit edges and delays
.model wincyc_to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model wincyc_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model wincyc_sequencer d_cosim simulation="$ROOT/build/cosim/wincyc_seq_cosim.so" delay={seqdelay}
