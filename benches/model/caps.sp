wincyc model: capacitances of the core at the summing node, from ac currents at 1 MHz

.param phase=1
.param on_p1={phase==1 ? 1 : 0} on_p2={phase==2 ? 1 : 0}

vsupply vdd 0 {vdd}

* every plate's source driven directly, so each current sees one capacitor
vvm vm 0 dc {vm} ac 0
vvmp vmp 0 dc {vmp}
vvsum vsum 0 dc {vsum}
vo o 0 dc {vm} ac 0
vs s 0 dc {vsum} ac 0

* phases held at dc, out of reset, Cr on vm in both phases
vp1 p1 0 {vdd*on_p1}
vp1b p1b 0 {vdd*(1-on_p1)}
vp1e p1e 0 {vdd*on_p1}
vp1eb p1eb 0 {vdd*(1-on_p1)}
vp2 p2 0 {vdd*on_p2}
vp2b p2b 0 {vdd*(1-on_p2)}
vp2e p2e 0 {vdd*on_p2}
vp2eb p2eb 0 {vdd*(1-on_p2)}
vpr pr 0 0
vprb prb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vselp selp 0 0
vselpb selpb 0 {vdd}
vselm selm 0 {vdd}
vselmb selmb 0 0

* the amplifier's input gate is part of the summing node's load
xbias vdd 0 pb wincyc_bias
xamp vdd 0 pb vsum s o wincyc_amp
xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core

.nodeset v(xbias.pc)={vdd-0.46} v(pb)={vdd-0.47} v(xbias.res)={vdd-0.06} v(xbias.nb)=0.55

.control
set num_threads=1
save vs#branch

* each result is kept as a variable, because every ac run opens a plot of its own
* phase 1: s sees Cy and its parasitics
alterparam phase=1
reset
alter vo ac = 1m
ac lin 1 1meg 1meg
let value = 1e15*imag(vs#branch)/(2*pi*1e6*1e-3)
set cy_ff = "$&value"
alter vo ac = 0
alter vs ac = 1m
ac lin 1 1meg 1meg
let value = -1e15*imag(vs#branch)/(2*pi*1e6*1e-3)
set s_phase1_ff = "$&value"
alter vs ac = 0

* phase 2: Cx beside Cy, Cr on s
alterparam phase=2
reset
alter vo ac = 1m
ac lin 1 1meg 1meg
let value = 1e15*imag(vs#branch)/(2*pi*1e6*1e-3)
set cx_cy_ff = "$&value"
alter vo ac = 0
alter vvm ac = 1m
ac lin 1 1meg 1meg
let value = 1e15*imag(vs#branch)/(2*pi*1e6*1e-3)
set cr_ff = "$&value"
alter vvm ac = 0
alter vs ac = 1m
ac lin 1 1meg 1meg
let value = -1e15*imag(vs#branch)/(2*pi*1e6*1e-3)
set s_phase2_ff = "$&value"

echo "cy_ff = $cy_ff"
echo "cx_cy_ff = $cx_cy_ff"
echo "cr_ff = $cr_ff"
echo "s_phase1_ff = $s_phase1_ff"
echo "s_phase2_ff = $s_phase2_ff"
.endc
.end
