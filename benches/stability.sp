stability of the core amplifier in reset, and in phase 1, phase 2 and hold with o at 0.25, 0.55 and 0.85 V

* config 1 reset, 2 phase 1, 3 phase 2, 4 hold; level is o outside reset
* Cx and Cr are off the loop in reset, so their plates stay on their phase-1 levels there
* and no node is left without a dc level.
.param config=1 level={vm}
.param on_p1={config==3 ? 0 : 1} on_p2={config==3 ? 1 : 0} on_pr={config==1 ? 1 : 0}
.param on_selm=1 on_ph={config==4 ? 1 : 0}

vsupply vdd 0 {vdd}
vmeter_bias vdd bias_supply 0
vmeter_amp vdd amp_supply 0
vvm vm_source 0 {vm}
rvm vm_source vm 200
cvm vm 0 20p
vvmp vmp_source 0 {vmp}
rvmp vmp_source vmp 200
cvmp vmp 0 20p
vvsum vsum_source 0 {vsum}
rvsum vsum_source vsum 200
cvsum vsum 0 20p

* phases held at dc, early phases with their late ones
vp1 p1 0 {vdd*on_p1}
vp1b p1b 0 {vdd*(1-on_p1)}
vp1e p1e 0 {vdd*on_p1}
vp1eb p1eb 0 {vdd*(1-on_p1)}
vp2 p2 0 {vdd*on_p2}
vp2b p2b 0 {vdd*(1-on_p2)}
vp2e p2e 0 {vdd*on_p2}
vp2eb p2eb 0 {vdd*(1-on_p2)}
vpr pr 0 {vdd*on_pr}
vprb prb 0 {vdd*(1-on_pr)}
vpre pre 0 {vdd*on_pr}
vpreb preb 0 {vdd*(1-on_pr)}
vselp selp 0 0
vselpb selpb 0 {vdd}
vselm selm 0 {vdd*on_selm}
vselmb selmb 0 {vdd*(1-on_selm)}
vph ph 0 {vdd*on_ph}
vphb phb 0 {vdd*(1-on_ph)}
vphw phw 0 {vdd*on_ph}
vphwb phwb 0 {vdd*(1-on_ph)}

xbias bias_supply 0 pb wincyc_bias
xamp amp_supply 0 pb vsum inn o wincyc_amp
xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core
xhold vdd 0 vmp o vout ph phb phw phwb wincyc_hold
cregulator vout 0 1p
* vout floats while the gates are open, with no device on in the hold; 100 Mohm gives Newton's
* method its dc level and is open far below the crossover
rvout vout 0 100meg

* loop broken at the inverting gate, by Middlebrook's double injection: a series voltage source,
* then a shunt current source, so that the input pair's gate capacitance on the summing node counts
* 1 TH to o - (level - vsum), or to o in reset, gives the summing node its dc level and is open
* well below the crossover; a 100 Mohm path there left Newton's method without a solution
vbreak inn s dc 0 ac 0
iinject 0 s dc 0 ac 0
vshift o s_dc {config==1 ? 0 : level-vsum}
ldc s s_dc 1t

* The constant-gm bias also has a zero-current solution, and Newton's method starting from
* zero drifts into it or diverges, so the bias and amplifier nodes start near their running levels.
.nodeset v(xbias.pc)={vdd-0.46} v(pb)={vdd-0.47} v(xbias.res)={vdd-0.06} v(xbias.nb)=0.55
.nodeset v(xamp.tail)={vsum+0.45} v(xamp.diode)=0.46 v(xamp.first)=0.46 v(xamp.cascode)=0.64
.nodeset v(o)={config==1 ? vsum : level} v(s)={vsum} v(xcore.y)={vm} v(vout)={config==1 ? vsum : level}

.control
* cases: reset, then phase 1, phase 2 and hold at each output level
compose configs values 1 2 2 2 3 3 3 4 4 4
compose levels values 0 0.25 0.55 0.85 0.25 0.55 0.85 0.25 0.55 0.85
let cases = length(configs)
let margins = vector(cases)
let currents = vector(cases)
let offsets = vector(cases)
let index = 0
while index < cases
  let config = configs[index]
  let level = levels[index]
  alterparam config=$&config
  alterparam level=$&level
  reset
  op
  let currents[index] = 1e6*vmeter_bias#branch
  if config = 1
    let offsets[index] = abs(v(o) - v(vsum))
  else
    let offsets[index] = abs(v(o) - level)
  end
  alter vbreak ac=1
  alter iinject ac=0
  ac dec 40 100 10g
  let voltage_ratio = -v(s)/v(inn)
  set voltage_plot = $curplot
  alter vbreak ac=0
  alter iinject ac=1
  ac dec 40 100 10g
  * i(vbreak) flows from inn into s; Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -(1 + i)/i,
  * over a common denominator, so that an input drawing no current gives Tv
  let current = vbreak#branch
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop = (voltage_ratio*(1 + current) + current)/(1 - current*(1 + voltage_ratio))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  * a measure that finds nothing keeps the old value, so start from one it cannot return
  let crossover = 0
  let phase = 0
  meas ac crossover when loop_db=0 cross=1
  meas ac phase find loop_phase when loop_db=0 cross=1
  * distance from -180 degrees wherever the loop climbs back over 0 dB
  let turn = (loop_phase + 180)/360
  let distance = 360*abs(turn - floor(turn + 0.5))
  let above = (loop_db ge 0)*(real(frequency) gt 2*crossover)
  if crossover > 0
    let margins[index] = min(180 + phase, vecmin(distance + 360*(1 - above)))
  else
    echo "stability: the loop gain does not cross 0 dB in case $&index"
    let margins[index] = -1000
  end
  let index = index + 1
end
print configs levels margins currents offsets
let phase_margin_deg = vecmin(margins)
let margin_0v25_deg = min(min(margins[1], margins[4]), margins[7])
let margin_0v55_deg = min(min(margins[2], margins[5]), margins[8])
let margin_0v85_deg = min(min(margins[3], margins[6]), margins[9])
let reset_margin_deg = margins[0]
let bias_current_ua = vecmin(currents)
let output_offset_v = vecmax(offsets)
echo "phase_margin_deg = $&phase_margin_deg"
echo "reset_margin_deg = $&reset_margin_deg"
echo "margin_0v25_deg = $&margin_0v25_deg"
echo "margin_0v55_deg = $&margin_0v55_deg"
echo "margin_0v85_deg = $&margin_0v85_deg"
echo "bias_current_ua = $&bias_current_ua"
echo "output_offset_v = $&output_offset_v"
.endc
.end
