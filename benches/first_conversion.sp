wincyc first_conversion: +127 written straight after power-up, then written again

.include ../design/wincyc.spice

* supply ramped from zero, references through 200 ohm with 20 pF at the pin
vsupply vdd 0 pwl(0 0 50n {vdd})
vvm vm_drive 0 {vm}
rvm vm_drive vm 200
cvm vm 0 20p
vvmp vmp_drive 0 {vmp}
rvmp vmp_drive vmp 200
cvmp vmp 0 20p
vvsum vsum_drive 0 {vsum}
rvsum vsum_drive vsum 200
cvsum vsum 0 20p

xdut vdd 0 vm vmp vsum clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 code8 busy vout wincyc
cregulator vout 0 1p
cbusy busy 0 10f

* +127 loaded at 0.5 us and at 1.5 us, each held output read 1.88 us after its load,
* 20 ns before the next hold gate closes
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pulse(0 {vdd} 474.5n 1n 1n 49n 1u 2)
vcode_low code_low_drive 0 {vdd}
vcode_high code_high_drive 0 0

* logic inputs through 100 ohm, code[6:0] from one source
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 code_low_drive code0 100
rcode1 code_low_drive code1 100
rcode2 code_low_drive code2 100
rcode3 code_low_drive code3 100
rcode4 code_low_drive code4 100
rcode5 code_low_drive code5 100
rcode6 code_low_drive code6 100
rcode7 code_high_drive code7 100
rcode8 code_high_drive code8 100

.control
save v(vout)
tran 0.5n 3.39u uic
meas tran first_v find v(vout) at=2.38u
meas tran second_v find v(vout) at=3.38u
let lsb = 0.3/256
let expected = 0.55 + 127*lsb
let first_error_lsb = (first_v - second_v)/lsb
let second_from_ideal_lsb = (second_v - expected)/lsb
echo "first_v = $&first_v"
echo "second_v = $&second_v"
echo "second_from_ideal_lsb = $&second_from_ideal_lsb"
echo "first_error_lsb = $&first_error_lsb"
.endc
.end
