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
xhold vdd vss vmp o vout ph phb phw phwb wincyc_hold
xphases vdd vss pb vm clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb ph phb phw phwb busy wincyc_phases

* sequencer
* d_cosim takes a vector msb first, so the lists read clk, rst_n, load, code8 to code0
aread [clk rst_n load code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [dclk drst_n dload dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] wincyc_to_logic
aseq [dclk drst_n dload dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dbusy drst_cycle dbit_cycle dhold_cycle dup ddown] wincyc_sequencer
adrive [dbusy drst_cycle dbit_cycle dhold_cycle dup ddown]
+ [busy rst_cycle bit_cycle hold_cycle up down] wincyc_to_analog

.ends wincyc

* bridges at the logic boundary, with explicit edges and delays
.model wincyc_to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model wincyc_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model wincyc_sequencer d_cosim simulation="$ROOT/build/cosim/wincyc_seq_cosim.so" delay={seqdelay}
