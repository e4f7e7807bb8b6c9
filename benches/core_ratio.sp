wincyc core ratio: Cx/Cy of the drawn core from the current into s at 1 MHz

.param on_p1=0 on_p2=0 on_p1e=0 on_p2e=0

vsupply vdd 0 {vdd}

* references through their pin impedance
vvm vm_drive 0 {vm}
rvm vm_drive vm 200
cvm vm 0 20p
vvmp vmp_drive 0 {vmp}
rvmp vmp_drive vmp 200
cvmp vmp 0 20p
vvsum vsum_drive 0 {vsum}
rvsum vsum_drive vsum 200
cvsum vsum 0 20p

* phases held at dc; out of reset, cr on vm in both phases
vp1 p1 0 {vdd*on_p1}
vp1b p1b 0 {vdd*(1-on_p1)}
vp2 p2 0 {vdd*on_p2}
vp2b p2b 0 {vdd*(1-on_p2)}
vp1e p1e 0 {vdd*on_p1e}
vp1eb p1eb 0 {vdd*(1-on_p1e)}
vp2e p2e 0 {vdd*on_p2e}
vp2eb p2eb 0 {vdd*(1-on_p2e)}
vpr pr 0 0
vprb prb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vselp selp 0 0
vselpb selpb 0 {vdd}
vselm selm 0 {vdd}
vselmb selmb 0 0

* o driven with 1 mV at vm, s held at vsum; the current into s is jw times the capacitance
* between the two, which is Cy in phase 1 and Cx plus Cy in phase 2
vo o 0 dc {vm} ac 1m
vs s 0 dc {vsum} ac 0

xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core

.control
set num_threads=1
save vs#branch

* phase 1
alterparam on_p1=1
alterparam on_p2=0
alterparam on_p1e=1
alterparam on_p2e=0
reset
ac lin 1 1meg 1meg
let c_phase1_ff = 1e15*imag(vs#branch)/(2*pi*1e6*1e-3)
set c_phase1 = "$&c_phase1_ff"

* phase 2
alterparam on_p1=0
alterparam on_p2=1
alterparam on_p1e=0
alterparam on_p2e=1
reset
ac lin 1 1meg 1meg
let c_phase2_ff = 1e15*imag(vs#branch)/(2*pi*1e6*1e-3)

let cy_ff = $c_phase1
let cx_ff = c_phase2_ff - cy_ff
print cx_ff cy_ff

* a core with a plate left open gives no ratio at all
if cy_ff < 100
  echo core_ratio: under 100 fF between s and o in phase 1, no ratio
else
  if cx_ff < 100
    echo core_ratio: phase 2 adds under 100 fF, no ratio
  else
    let cx_cy_error_pct = 100*abs(cx_ff/cy_ff - 1)
    print cx_cy_error_pct
  end
end
.endc
.end
