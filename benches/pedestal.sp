wincyc pedestal: two hold cycles at a steady amplifier output, spikes and pedestal on vout

.param level=0.55
vsupply vdd 0 pwl(0 0 50n {vdd})
vvm vm_source 0 {vm}
rvm vm_source vm 200
cvm vm 0 20p
vvmp vmp_source 0 {vmp}
rvmp vmp_source vmp 200
cvmp vmp 0 20p
vvsum vsum_source 0 {vsum}
rvsum vsum_source vsum 200
cvsum vsum 0 20p

* clk, and a hold cycle from 500 and from 1500 ns whose enable follows the edge by 1 ns
* like the sequencer's, since source corners 1e-21 s apart stop ngspice with "timestep too small"
vclk clk_source 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
rclk clk_source clk 100
vhold hold_cycle 0 pwl(0 0 501n 0 501.5n {vdd} 601n {vdd} 601.5n 0 1501n 0 1501.5n {vdd} 1601n {vdd} 1601.5n 0)
vrst rst_cycle 0 0
vbit bit_cycle 0 0
vup up 0 0
vdown down 0 0

xbias vdd 0 pb wincyc_bias
xamp vdd 0 pb vsum s o wincyc_amp
xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core
xhold vdd 0 o vout ph phb phd phdb wincyc_hold
xphases vdd 0 clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb ph phb phd phdb wincyc_phases
cregulator vout 0 1p

* the summing node is charged through 100 kohm until 300 ns, which sets o to the level
vshift o s_dc {level - vsum}
vcharge charge 0 pwl(0 1 300n 1 301n 0)
scharge s s_dc charge 0 charging
.model charging sw vt=0.5 vh=0.1 ron=100k roff=1e15

.control
save v(vout) v(o) v(ph) v(vdd)
tran 0.5n 1.65u uic
meas tran supply find v(vdd) at=1u
let high = 0.9*supply
meas tran opened when v(ph)=$&high fall=2
meas tran tracked find v(vout) at=opened
meas tran held find v(vout) at=1.64u
meas tran before find v(vout) at=1.49u
meas tran highest max v(vout) from=1.49u to=1.65u
meas tran lowest min v(vout) from=1.49u to=1.65u
let pedestal_mv = 1e3*(held - tracked)
let refresh_spike_mv = 1e3*max(highest - before, before - lowest)
let output_v = tracked
echo "output_v = $&output_v"
echo "pedestal_mv = $&pedestal_mv"
echo "refresh_spike_mv = $&refresh_spike_mv"
.endc
.end
