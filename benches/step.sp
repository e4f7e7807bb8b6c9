phase-2 settling of the core amplifier with the real core, and slew rate

vsupply vdd 0 {vdd}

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

* one reset cycle and one up bit of 100 ns each, with 0.2 ns edges
* phase 1 ends with the early phases 1 ns ahead, phase 2 starts at 151 ns and is
* then held, so the output's value 500 ns later is the settled one
vp1 p1 0 pwl(0 {vdd} 48n {vdd} 48.2n 0 101n 0 101.2n {vdd} 148n {vdd} 148.2n 0)
vp1b p1b 0 pwl(0 0 48n 0 48.2n {vdd} 101n {vdd} 101.2n 0 148n 0 148.2n {vdd})
vp1e p1e 0 pwl(0 {vdd} 47n {vdd} 47.2n 0 101n 0 101.2n {vdd} 147n {vdd} 147.2n 0)
vp1eb p1eb 0 pwl(0 0 47n 0 47.2n {vdd} 101n {vdd} 101.2n 0 147n 0 147.2n {vdd})
vpr pr 0 pwl(0 {vdd} 48n {vdd} 48.2n 0)
vprb prb 0 pwl(0 0 48n 0 48.2n {vdd})
vpre pre 0 pwl(0 {vdd} 47n {vdd} 47.2n 0)
vpreb preb 0 pwl(0 0 47n 0 47.2n {vdd})
vp2 p2 0 pwl(0 0 151n 0 151.2n {vdd})
vp2b p2b 0 pwl(0 {vdd} 151n {vdd} 151.2n 0)
vp2e p2e 0 pwl(0 0 151n 0 151.2n {vdd})
vp2eb p2eb 0 pwl(0 {vdd} 151n {vdd} 151.2n 0)
vselp selp 0 pwl(0 0 101n 0 101.2n {vdd} 148n {vdd} 148.2n 0)
vselpb selpb 0 pwl(0 {vdd} 101n {vdd} 101.2n 0 148n 0 148.2n {vdd})
vselm selm 0 pwl(0 {vdd} 48n {vdd} 48.2n 0 51n 0 51.2n {vdd} 98n {vdd} 98.2n 0 151n 0 151.2n {vdd})
vselmb selmb 0 pwl(0 0 48n 0 48.2n {vdd} 51n {vdd} 51.2n 0 98n 0 98.2n {vdd} 151n {vdd} 151.2n 0)
vph ph 0 0
vphb phb 0 {vdd}
vphw phw 0 0
vphwb phwb 0 {vdd}

xbias vdd 0 pb wincyc_bias
xamp vdd 0 pb vsum s o wincyc_amp
xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core
xhold vdd 0 vmp o vout ph phb phw phwb wincyc_hold
cregulator vout 0 1p
* vout floats while the gates are open, with no device on in the hold; 100 Mohm gives Newton's
* method its dc level and is open far below every frequency and time of interest
rvout vout 0 100meg

* slew fixture: inverting stage with equal capacitors driving the closed hold gate and the
* regulator input, o resting near 0.8 V so that a 0.5 V input step swings it across the range and back
vvsum_slew vsum_slew 0 {vsum}
vslew_in slew_in 0 pwl(0 {vsum} 300n {vsum} 300.2n {vsum+0.5} 500n {vsum+0.5} 500.2n {vsum})
xbias_slew vdd 0 pb_slew wincyc_bias
xamp_slew vdd 0 pb_slew vsum_slew slew_s slew_o wincyc_amp
cslew_in slew_in slew_s 1p
cslew_feedback slew_o slew_s 1p
vhold_on hold_on 0 {vdd}
vhold_onb hold_onb 0 0
xhold_slew vdd 0 vmp slew_o slew_vout hold_on hold_onb hold_on hold_onb wincyc_hold
cslew_regulator slew_vout 0 1p
vslew_shift slew_o slew_dc {0.8-vsum}
rslew_dc slew_s slew_dc 100meg

.control
set num_threads=1
save v(o) v(slew_o)
* the run-wide tolerance leaves about 1 mV of charge error on o, so tighten it here
option reltol=1e-4
tran 0.05n 700n 0 0.1n

* settling of the phase-2 step
meas tran o_start find v(o) at=150.9n
meas tran o_end find v(o) at=196n
meas tran o_settled find v(o) at=696n
let step_mv = 1000*(o_settled - o_start)
let eta = abs(o_settled - o_end)/abs(o_settled - o_start)
print step_mv eta

* slew rate between 20 % and 80 % of each swing
meas tran slew_high find v(slew_o) at=299n
meas tran slew_low find v(slew_o) at=499n
let slew_span = slew_high - slew_low
let level_80 = slew_low + 0.8*slew_span
let level_20 = slew_low + 0.2*slew_span
meas tran fall_begin when v(slew_o)=level_80 fall=1
meas tran fall_end when v(slew_o)=level_20 fall=1
meas tran rise_begin when v(slew_o)=level_20 rise=1 td=450n
meas tran rise_end when v(slew_o)=level_80 rise=1 td=450n
let fall_rate = 0.6*slew_span/(fall_end - fall_begin)/1e6
let rise_rate = 0.6*slew_span/(rise_end - rise_begin)/1e6
let slew_v_per_us = fall_rate
if rise_rate < fall_rate
  let slew_v_per_us = rise_rate
end
print fall_rate rise_rate slew_v_per_us
.endc
.end
