wincyc pedestal: hold cycles at a steady amplifier output, after a write and in a refresh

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

* clk, and hold cycles from 300, 600 and 900 ns whose enable follows the edge by 1 ns like the
* sequencer's, since source corners 1e-21 s apart stop ngspice with "timestep too small". The
* first two are writes (busy high), the first taking vout up from zero; the third is a refresh.
vclk clk_source 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
rclk clk_source clk 100
vhold hold_cycle 0 pwl(0 0 301n 0 301.5n {vdd} 401n {vdd} 401.5n 0 601n 0 601.5n {vdd} 701n {vdd} 701.5n 0
+ 901n 0 901.5n {vdd} 1001n {vdd} 1001.5n 0)
vbusy busy 0 pwl(0 0 201n 0 201.5n {vdd} 701n {vdd} 701.5n 0)
vrst rst_cycle 0 0
vbit bit_cycle 0 0
vup up 0 0
vdown down 0 0

xbias vdd 0 pb wincyc_bias
xamp vdd 0 pb vsum s o wincyc_amp
xcore vdd 0 vm vmp vsum s o p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb wincyc_core
xhold vdd 0 vmp o vout ph phb phw phwb wincyc_hold
xphases vdd 0 pb vm clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb pr prb pre preb selp selpb selm selmb ph phb phw phwb busy wincyc_phases
cregulator vout 0 1p

* the summing node is charged through 100 kohm until 250 ns, which sets o to the level
vshift o s_dc {level - vsum}
vcharge charge 0 pwl(0 1 250n 1 251n 0)
scharge s s_dc charge 0 charging
.model charging sw vt=0.5 vh=0.1 ron=100k roff=1e15

.control
save v(vout) v(o) v(ph) v(phw) v(vdd)
tran 0.5n 1.07u uic
meas tran supply find v(vdd) at=0.5u
let high = 0.9*supply

* Each pedestal is a held vout against o 1 ns before the refresh's narrow gate stops conducting:
* o has then recovered from the hold cycle's clock edge, and no wide gate acts on it. So the charge
* of every gate left on vout counts, and so does a write that took o while it still moved from a
* clock edge or from the wide gate's opening. The write's two openings must both be present.
meas tran write_opened when v(phw)=$&high fall=2
meas tran write_narrow_opened when v(ph)=$&high fall=2
let wide_lead_ns = 1e9*(write_narrow_opened - write_opened)
meas tran write_held find v(vout) at=0.86u
meas tran refresh_opened when v(ph)=$&high fall=3
let refresh_before = refresh_opened - 1n
meas tran refresh_output find v(o) at=$&refresh_before
meas tran refresh_held find v(vout) at=1.065u

meas tran highest max v(vout) from=0.86u to=1.065u
meas tran lowest min v(vout) from=0.86u to=1.065u
let pedestal_mv = 1e3*(write_held - refresh_output)
let refresh_pedestal_mv = 1e3*(refresh_held - refresh_output)
let refresh_spike_mv = 1e3*max(highest - write_held, write_held - lowest)
let output_v = refresh_output
echo "output_v = $&output_v"
echo "wide_lead_ns = $&wide_lead_ns"
echo "pedestal_mv = $&pedestal_mv"
echo "refresh_pedestal_mv = $&refresh_pedestal_mv"
echo "refresh_spike_mv = $&refresh_spike_mv"
.endc
.end
