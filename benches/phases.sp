wincyc phases: phase order of wincyc_phases alone, its switches as load, enables seqdelay after each edge

.param period=100n
* enable edges: rising-edge enables of cycle c, and up, which follows the falling edge before cycle c
.func edge(c) {c*period + seqdelay}
.func half(c) {c*period - period/2 + seqdelay}

vsupply vdd 0 pwl(0 0 20n {vdd})
vclk clk_drive 0 pulse(0 {vdd} {period - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clk_drive clk 100

* a conversion of -173 from cycle 1 (hold 10), its refresh from 11 abandoned in 13 for a
* conversion of +173 (hold 22), and that refresh from 23; 173 is 10101101 taken LSB first
vrst rst_cycle 0 pwl(0 0 {edge(1)} 0 {edge(1)+0.5n} {vdd} {edge(2)} {vdd} {edge(2)+0.5n} 0
+ {edge(11)} 0 {edge(11)+0.5n} {vdd} {edge(12)} {vdd} {edge(12)+0.5n} 0 {edge(13)} 0 {edge(13)+0.5n} {vdd}
+ {edge(14)} {vdd} {edge(14)+0.5n} 0 {edge(23)} 0 {edge(23)+0.5n} {vdd} {edge(24)} {vdd} {edge(24)+0.5n} 0)
vbit bit_cycle 0 pwl(0 0 {edge(2)} 0 {edge(2)+0.5n} {vdd} {edge(10)} {vdd} {edge(10)+0.5n} 0
+ {edge(12)} 0 {edge(12)+0.5n} {vdd} {edge(13)} {vdd} {edge(13)+0.5n} 0 {edge(14)} 0 {edge(14)+0.5n} {vdd}
+ {edge(22)} {vdd} {edge(22)+0.5n} 0 {edge(24)} 0 {edge(24)+0.5n} {vdd})
vhold hold_cycle 0 pwl(0 0 {edge(10)} 0 {edge(10)+0.5n} {vdd} {edge(11)} {vdd} {edge(11)+0.5n} 0
+ {edge(22)} 0 {edge(22)+0.5n} {vdd} {edge(23)} {vdd} {edge(23)+0.5n} 0)
vdown down 0 pwl(0 0 {edge(2)} 0 {edge(2)+0.5n} {vdd} {edge(3)} {vdd} {edge(3)+0.5n} 0
+ {edge(4)} 0 {edge(4)+0.5n} {vdd} {edge(6)} {vdd} {edge(6)+0.5n} 0 {edge(7)} 0 {edge(7)+0.5n} {vdd}
+ {edge(8)} {vdd} {edge(8)+0.5n} 0 {edge(9)} 0 {edge(9)+0.5n} {vdd} {edge(10)} {vdd} {edge(10)+0.5n} 0
+ {edge(12)} 0 {edge(12)+0.5n} {vdd} {edge(13)} {vdd} {edge(13)+0.5n} 0)
* busy: high from each write to the end of its hold cycle
vbusy busy 0 pwl(0 0 {edge(1)} 0 {edge(1)+0.5n} {vdd} {edge(11)} {vdd} {edge(11)+0.5n} 0
+ {edge(13)} 0 {edge(13)+0.5n} {vdd} {edge(23)} {vdd} {edge(23)+0.5n} 0)
vup up 0 pwl(0 0 {half(14)} 0 {half(14)+0.5n} {vdd} {half(15)} {vdd} {half(15)+0.5n} 0
+ {half(16)} 0 {half(16)+0.5n} {vdd} {half(18)} {vdd} {half(18)+0.5n} 0 {half(19)} 0 {half(19)+0.5n} {vdd}
+ {half(20)} {vdd} {half(20)+0.5n} 0 {half(21)} 0 {half(21)+0.5n} {vdd} {half(22)} {vdd} {half(22)+0.5n} 0
+ {half(24)} 0 {half(24)+0.5n} {vdd})

xdut vdd 0 clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb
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
save v(clk) v(p1e) v(p1) v(p2e) v(p2) v(pre) v(pr) v(selp) v(selm) v(ph)
tran 0.5n 2.45u uic
set wr_singlescale
wrdata phases.txt v(clk) v(p1e) v(p1) v(p2e) v(p2) v(pre) v(pr) v(selp) v(selm) v(ph)
.endc
.end
