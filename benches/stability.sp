stability of the core amplifier in its four feedback configurations

.param on_p1=0 on_p2=0 on_p1e=0 on_p2e=0 on_pr=0 on_pre=0 on_selp=0 on_selm=0 on_ph=0

vsupply vdd 0 {vdd}
vmeter_bias vdd bias_supply 0
vmeter_amp vdd amp_supply 0

* references through their pin impedance
vvm vm_source 0 {vm}
rvm vm_source vm 200
cvm vm 0 20p
vvmp vmp_source 0 {vmp}
rvmp vmp_source vmp 200
cvmp vmp 0 20p
vvsum vsum_source 0 {vsum}
rvsum vsum_source vsum 200
cvsum vsum 0 20p

* phases held at dc
vp1 p1 0 {vdd*on_p1}
vp1b p1b 0 {vdd*(1-on_p1)}
vp2 p2 0 {vdd*on_p2}
vp2b p2b 0 {vdd*(1-on_p2)}
vp1e p1e 0 {vdd*on_p1e}
vp1eb p1eb 0 {vdd*(1-on_p1e)}
vp2e p2e 0 {vdd*on_p2e}
vp2eb p2eb 0 {vdd*(1-on_p2e)}
vpr pr 0 {vdd*on_pr}
vprb prb 0 {vdd*(1-on_pr)}
vpre pre 0 {vdd*on_pre}
vpreb preb 0 {vdd*(1-on_pre)}
vselp selp 0 {vdd*on_selp}
vselpb selpb 0 {vdd*(1-on_selp)}
vselm selm 0 {vdd*on_selm}
vselmb selmb 0 {vdd*(1-on_selm)}
vph ph 0 {vdd*on_ph}
vphb phb 0 {vdd*(1-on_ph)}

xbias bias_supply 0 pb wincyc_bias
xamp amp_supply 0 pb vsum inn o wincyc_amp
xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core
xhold vdd 0 o vout ph phb wincyc_hold
cregulator vout 0 1p

* loop broken at the inverting gate
vbreak inn s dc 0 ac 1

* outside reset the summing node floats. 100 Mohm to o - (vm - vsum) gives it a dc level and
* puts o near vm despite the input gate leakage, with a pole five decades below the crossover.
vshift o s_dc {vm-vsum}
rdc s s_dc 100meg

.control
set num_threads=1
save v(s) v(inn) v(o) vmeter_bias#branch vmeter_amp#branch

* reset
alterparam on_p1=0
alterparam on_p2=0
alterparam on_p1e=0
alterparam on_p2e=0
alterparam on_pr=1
alterparam on_pre=1
alterparam on_selp=0
alterparam on_selm=0
alterparam on_ph=0
reset
ac dec 40 1 10g
let loop = -v(s)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain = db(-v(o)/v(inn))

* margin at the crossover, and distance from -180 degrees wherever the loop climbs back over 0 dB
meas ac crossover_reset when loop_db=0 cross=1
meas ac phase_reset find loop_phase when loop_db=0 cross=1
let turn = (loop_phase + 180)/360
let distance = 360*abs(turn - floor(turn + 0.5))
let above = (loop_db ge 0)*(real(frequency) gt 2*crossover_reset)
let recross_reset = vecmin(distance + 360*(1 - above))
meas ac gain_reset find gain at=10
meas ac gain_1mhz_reset find gain at=1e6
let pm_reset_deg = 180 + phase_reset
if recross_reset < pm_reset_deg
  let pm_reset_deg = recross_reset
end
let gbw_reset_mhz = 10^(gain_1mhz_reset/20)
let gain_reset_db = gain_reset
print pm_reset_deg gbw_reset_mhz gain_reset_db
set pm_reset = "$&pm_reset_deg"
set gain_reset = "$&gain_reset"
set gbw_reset = "$&gbw_reset_mhz"

* phase 1
alterparam on_p1=1
alterparam on_p2=0
alterparam on_p1e=1
alterparam on_p2e=0
alterparam on_pr=0
alterparam on_pre=0
alterparam on_selp=0
alterparam on_selm=1
alterparam on_ph=0
reset
ac dec 40 1 10g
let loop = -v(s)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain = db(-v(o)/v(inn))
meas ac crossover_phase1 when loop_db=0 cross=1
meas ac phase_phase1 find loop_phase when loop_db=0 cross=1
let turn = (loop_phase + 180)/360
let distance = 360*abs(turn - floor(turn + 0.5))
let above = (loop_db ge 0)*(real(frequency) gt 2*crossover_phase1)
let recross_phase1 = vecmin(distance + 360*(1 - above))
meas ac gain_phase1 find gain at=10
meas ac gain_1mhz_phase1 find gain at=1e6
let pm_phase1_deg = 180 + phase_phase1
if recross_phase1 < pm_phase1_deg
  let pm_phase1_deg = recross_phase1
end
let gbw_phase1_mhz = 10^(gain_1mhz_phase1/20)
let gain_phase1_db = gain_phase1
print pm_phase1_deg gbw_phase1_mhz gain_phase1_db
set pm_phase1 = "$&pm_phase1_deg"
set gain_phase1 = "$&gain_phase1"
set gbw_phase1 = "$&gbw_phase1_mhz"

* phase 2
alterparam on_p1=0
alterparam on_p2=1
alterparam on_p1e=0
alterparam on_p2e=1
alterparam on_pr=0
alterparam on_pre=0
alterparam on_selp=0
alterparam on_selm=1
alterparam on_ph=0
reset
ac dec 40 1 10g
let loop = -v(s)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain = db(-v(o)/v(inn))
meas ac crossover_phase2 when loop_db=0 cross=1
meas ac phase_phase2 find loop_phase when loop_db=0 cross=1
let turn = (loop_phase + 180)/360
let distance = 360*abs(turn - floor(turn + 0.5))
let above = (loop_db ge 0)*(real(frequency) gt 2*crossover_phase2)
let recross_phase2 = vecmin(distance + 360*(1 - above))
meas ac gain_phase2 find gain at=10
meas ac gain_1mhz_phase2 find gain at=1e6
let pm_phase2_deg = 180 + phase_phase2
if recross_phase2 < pm_phase2_deg
  let pm_phase2_deg = recross_phase2
end
let gbw_phase2_mhz = 10^(gain_1mhz_phase2/20)
let gain_phase2_db = gain_phase2
print pm_phase2_deg gbw_phase2_mhz gain_phase2_db
set pm_phase2 = "$&pm_phase2_deg"
set gain_phase2 = "$&gain_phase2"
set gbw_phase2 = "$&gbw_phase2_mhz"

* hold
alterparam on_p1=1
alterparam on_p2=0
alterparam on_p1e=1
alterparam on_p2e=0
alterparam on_pr=0
alterparam on_pre=0
alterparam on_selp=0
alterparam on_selm=1
alterparam on_ph=1
reset
ac dec 40 1 10g
let loop = -v(s)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain = db(-v(o)/v(inn))
meas ac crossover_hold when loop_db=0 cross=1
meas ac phase_hold find loop_phase when loop_db=0 cross=1
let turn = (loop_phase + 180)/360
let distance = 360*abs(turn - floor(turn + 0.5))
let above = (loop_db ge 0)*(real(frequency) gt 2*crossover_hold)
let recross_hold = vecmin(distance + 360*(1 - above))
meas ac gain_hold find gain at=10
meas ac gain_1mhz_hold find gain at=1e6
let pm_hold_deg = 180 + phase_hold
if recross_hold < pm_hold_deg
  let pm_hold_deg = recross_hold
end
let gbw_hold_mhz = 10^(gain_1mhz_hold/20)
let gain_hold_db = gain_hold
print pm_hold_deg gbw_hold_mhz gain_hold_db
set pm_hold = "$&pm_hold_deg"
set gain_hold = "$&gain_hold"
set gbw_hold = "$&gbw_hold_mhz"

* supply currents, hold configuration
op
let bias_idd_ua = 1e6*vmeter_bias#branch
let amp_idd_ua = 1e6*vmeter_amp#branch
print bias_idd_ua amp_idd_ua

* worst case
compose margins values $pm_reset $pm_phase1 $pm_phase2 $pm_hold
compose gains values $gain_reset $gain_phase1 $gain_phase2 $gain_hold
compose bandwidths values $gbw_reset $gbw_phase1 $gbw_phase2 $gbw_hold
let gain_db = vecmin(gains)
let gbw_mhz = vecmin(bandwidths)
print gain_db gbw_mhz
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc
.end
