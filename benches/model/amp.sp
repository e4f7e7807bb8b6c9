wincyc model: amplifier input error against output level, phase-2 loop, and noise

* config 2 phase 1, 3 phase 2, 4 hold, as in the stability bench
.param config=3 level={vm}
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
* method its dc level and is open far below every frequency and time of interest
rvout vout 0 100meg

* loop broken at the inverting gate
* 1 TH to o - (vm - vsum), or to o in reset, gives the summing node its dc level and is open
* well below the crossover; a 100 Mohm path there left Newton's method without a solution
vbreak inn s dc 0 ac 1
vshift o s_dc {config==1 ? 0 : level-vsum}
ldc s s_dc 1t

* The constant-gm bias also has a zero-current solution, and Newton's method starting from
* zero drifts into it or diverges, so the bias and amplifier nodes start near their running levels.
.nodeset v(xbias.pc)={vdd-0.46} v(pb)={vdd-0.47} v(xbias.res)={vdd-0.06} v(xbias.nb)=0.55
.nodeset v(xamp.tail)={vsum+0.45} v(xamp.diode)=0.46 v(xamp.first)=0.46 v(xamp.cascode)=0.64
.nodeset v(o)={config==1 ? vsum : vm} v(s)={vsum} v(xcore.y)={vm} v(vout)={vm}

.control
set num_threads=1

* input error that holds o at each level, offset and finite gain together
alterparam config=3
reset
dc vshift -0.12 0.52 0.02
let error_v = v(inn) - v(vsum)
let output_v = v(o)
wrdata amp_error.txt output_v error_v

* phase-2 loop at vm
op
ac dec 40 1k 10g
let loop = -v(s)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 cross=1
meas ac phase find loop_phase when loop_db=0 cross=1
let margin = 180 + phase
echo "phase2_crossover_hz = $&crossover_hz"
echo "phase2_margin_deg = $&margin"

* noise on s when p2e opens, which the charge left on s keeps, and on vout when the hold
* opens; the loop is closed for these, and vsum is only the reference input
alter vbreak ac = 0
alter vvsum ac = 1
noise v(s) vvsum dec 20 1k 10g
let value = onoise_total
echo "phase2_s_noise_v = $&value"
alterparam config=4
reset
alter vbreak ac = 0
alter vvsum ac = 1
noise v(vout) vvsum dec 20 1k 10g
let value = onoise_total
echo "hold_noise_v = $&value"
.endc
.end
