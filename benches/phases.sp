wincyc phases: phase order of wincyc_phases with its bias, its switches as load, enables seqdelay after each edge

.param period=100n
* enable edges: rising-edge enables of cycle c, and up, which follows the falling edge before cycle c
.func edge(c) {c*period + seqdelay}
.func half(c) {c*period - period/2 + seqdelay}

vsupply vdd 0 pwl(0 0 20n {vdd})
vclk clk_drive 0 pulse(0 {vdd} {period - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clk_drive clk 100

* a conversion of -173 from cycle 1 (hold 10), its refresh from 11 (hold 20), a conversion of +173
* written in that hold cycle from 21 (hold 30), and phase 1 of the refresh after it. 173 is
* 10101101 taken LSB first.
vrst rst_cycle 0 pwl(0 0 {edge(1)} 0 {edge(1)+0.5n} {vdd} {edge(2)} {vdd} {edge(2)+0.5n} 0
+ {edge(11)} 0 {edge(11)+0.5n} {vdd} {edge(12)} {vdd} {edge(12)+0.5n} 0
+ {edge(21)} 0 {edge(21)+0.5n} {vdd} {edge(22)} {vdd} {edge(22)+0.5n} 0 {edge(31)} 0 {edge(31)+0.5n} {vdd})
vbit bit_cycle 0 pwl(0 0 {edge(2)} 0 {edge(2)+0.5n} {vdd} {edge(10)} {vdd} {edge(10)+0.5n} 0
+ {edge(12)} 0 {edge(12)+0.5n} {vdd} {edge(20)} {vdd} {edge(20)+0.5n} 0
+ {edge(22)} 0 {edge(22)+0.5n} {vdd} {edge(30)} {vdd} {edge(30)+0.5n} 0)
vhold hold_cycle 0 pwl(0 0 {edge(10)} 0 {edge(10)+0.5n} {vdd} {edge(11)} {vdd} {edge(11)+0.5n} 0
+ {edge(20)} 0 {edge(20)+0.5n} {vdd} {edge(21)} {vdd} {edge(21)+0.5n} 0
+ {edge(30)} 0 {edge(30)+0.5n} {vdd} {edge(31)} {vdd} {edge(31)+0.5n} 0)
vdown down 0 pwl(0 0 {edge(2)} 0 {edge(2)+0.5n} {vdd} {edge(3)} {vdd} {edge(3)+0.5n} 0
+ {edge(4)} 0 {edge(4)+0.5n} {vdd} {edge(6)} {vdd} {edge(6)+0.5n} 0 {edge(7)} 0 {edge(7)+0.5n} {vdd}
+ {edge(8)} {vdd} {edge(8)+0.5n} 0 {edge(9)} 0 {edge(9)+0.5n} {vdd} {edge(10)} {vdd} {edge(10)+0.5n} 0
+ {edge(12)} 0 {edge(12)+0.5n} {vdd} {edge(13)} {vdd} {edge(13)+0.5n} 0
+ {edge(14)} 0 {edge(14)+0.5n} {vdd} {edge(16)} {vdd} {edge(16)+0.5n} 0 {edge(17)} 0 {edge(17)+0.5n} {vdd}
+ {edge(18)} {vdd} {edge(18)+0.5n} 0 {edge(19)} 0 {edge(19)+0.5n} {vdd} {edge(20)} {vdd} {edge(20)+0.5n} 0)
* busy: high from each write to the end of its hold cycle, low through the refresh
vbusy busy 0 pwl(0 0 {edge(1)} 0 {edge(1)+0.5n} {vdd} {edge(11)} {vdd} {edge(11)+0.5n} 0
+ {edge(21)} 0 {edge(21)+0.5n} {vdd} {edge(31)} {vdd} {edge(31)+0.5n} 0)
vup up 0 pwl(0 0 {half(22)} 0 {half(22)+0.5n} {vdd} {half(23)} {vdd} {half(23)+0.5n} 0
+ {half(24)} 0 {half(24)+0.5n} {vdd} {half(26)} {vdd} {half(26)+0.5n} 0 {half(27)} 0 {half(27)+0.5n} {vdd}
+ {half(28)} {vdd} {half(28)+0.5n} 0 {half(29)} 0 {half(29)+0.5n} {vdd} {half(30)} {vdd} {half(30)+0.5n} 0)

xbias vdd 0 pb wincyc_bias
xdut vdd 0 pb vm clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb
+ pr prb pre preb selp selpb selm selmb ph phb phw phwb busy wincyc_phases

* the core's and the hold's switches as load, their plates on dc levels
vvm vm 0 {vm}
vvmp vmp 0 {vmp}
vvsum vsum 0 {vsum}
vo o 0 {vm}
rs s vsum 1meg
xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core
xhold vdd 0 vmp o vout ph phb phw phwb wincyc_hold
cregulator vout 0 1p

.control
save v(clk) v(p1e) v(p1) v(p2e) v(p2) v(pre) v(pr) v(selp) v(selm) v(ph) v(phw)
tran 0.5n 3.12u uic
set wr_singlescale
wrdata phases.txt v(clk) v(p1e) v(p1) v(p2e) v(p2) v(pre) v(pr) v(selp) v(selm) v(ph) v(phw)
.endc
.end
