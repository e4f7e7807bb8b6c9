wincyc amp margin: phase margin of the drawn amplifier in reset and in hold

* the two configurations with all of the output fed back: reset (s shorted to o through the
* reset switch, beta = 1) and hold (cy from o to s, beta about 0.9, hold and regulator on o)
.param hold=0
.param on_pr={1-hold}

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

* phases held at dc: cx samples, cr on vm, cy as the configuration sets it
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0
vp2eb p2eb 0 {vdd}
vpr pr 0 {vdd*on_pr}
vprb prb 0 {vdd*(1-on_pr)}
vpre pre 0 {vdd*on_pr}
vpreb preb 0 {vdd*(1-on_pr)}
vselp selp 0 0
vselpb selpb 0 {vdd}
vselm selm 0 {vdd}
vselmb selmb 0 0

* bias output branch
* 20 uA is the bias block's output current at tt (20.5 uA in its schematic). The real current
* moves over the corners (22.6 uA at ss_hot, 19.8 uA at ff_cold), so the bench prints the one it used.
ibias pb 0 20u
vmeter_bias vdd bias_supply 0
xmpo pb pb bias_supply bias_supply sg13_lv_pmos w=24u l=0.5u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

xamp vdd 0 pb vsum inn o wincyc_amp
xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core

* hold gate and capacitor
* 554 ohm is the closed hold gate at tt, from a dc run of the hold cell with o at 0.55 V and
* 1 mV across the gate. 3 pF is the 2 pF hold capacitor and the regulator's 1 pF.
* The gate is open in reset, where 1 aF stands in for the capacitor.
rhold o vout 554
chold vout 0 {hold ? 3p : 1a}

* loop broken at the inverting gate, by Middlebrook's double injection (a series voltage source,
* then a shunt current source) so that the input's gate capacitance counts; 1 TH to o, less
* vm - vsum in hold, sets the summing node's dc level and is open far below the crossover
vbreak inn s dc 0 ac 0
iinject 0 s dc 0 ac 0
vshift o s_dc {hold*(vm-vsum)}
ldc s s_dc 1t

* Newton's method from zero reaches the reset point only through gmin stepping, so the
* amplifier's nodes start near their running levels
.nodeset v(pb)={vdd-0.44} v(xamp.tail)={vsum+0.43} v(xamp.diode)=0.45 v(xamp.first)=0.45
.nodeset v(xamp.cascode)=0.65 v(o)={hold ? vm : vsum} v(s)={vsum} v(xcore.y)={vm} v(vout)={hold ? vm : vsum}

.control
set num_threads=1
let margins = vector(2)
let crossings = vector(2)
let currents = vector(2)
let index = 0
foreach hold 0 1
  alterparam hold=$hold
  reset
  op
  let currents[index] = 1e6*vmeter_bias#branch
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
  let margins[index] = min(180 + phase, vecmin(distance + 360*(1 - above)))
  let crossings[index] = crossover/1e6
  let index = index + 1
end
let reset_margin_deg = margins[0]
let hold_margin_deg = margins[1]
let crossover_mhz = vecmin(crossings)
let bias_current_ua = vecmin(currents)
print reset_margin_deg hold_margin_deg crossover_mhz bias_current_ua
if crossover_mhz > 0
  let phase_margin_deg = vecmin(margins)
  print phase_margin_deg
else
  echo amp_margin: the loop gain does not cross 0 dB in every configuration, no margin
end
.endc
.end
