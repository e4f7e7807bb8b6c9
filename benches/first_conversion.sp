wincyc first_conversion: one code written straight after power-up, then written again

.include ../design/wincyc.spice

.param first_code=0
.param magnitude={abs(first_code)}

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

* first_code loaded at 0.5 us and at 1.5 us, each held output read 1.88 us after its load,
* 20 ns before the next hold gate closes
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pulse(0 {vdd} 474.5n 1n 1n 49n 1u 2)

* code[7:0] from the bits of the magnitude, code[8] high for a negative code
vcode0 code0_drive 0 {vdd*(floor(magnitude/1) - 2*floor(magnitude/2))}
vcode1 code1_drive 0 {vdd*(floor(magnitude/2) - 2*floor(magnitude/4))}
vcode2 code2_drive 0 {vdd*(floor(magnitude/4) - 2*floor(magnitude/8))}
vcode3 code3_drive 0 {vdd*(floor(magnitude/8) - 2*floor(magnitude/16))}
vcode4 code4_drive 0 {vdd*(floor(magnitude/16) - 2*floor(magnitude/32))}
vcode5 code5_drive 0 {vdd*(floor(magnitude/32) - 2*floor(magnitude/64))}
vcode6 code6_drive 0 {vdd*(floor(magnitude/64) - 2*floor(magnitude/128))}
vcode7 code7_drive 0 {vdd*(floor(magnitude/128) - 2*floor(magnitude/256))}
vcode8 code8_drive 0 {first_code < 0 ? vdd : 0}

* logic inputs through 100 ohm
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code3_drive code3 100
rcode4 code4_drive code4 100
rcode5 code5_drive code5 100
rcode6 code6_drive code6 100
rcode7 code7_drive code7 100
rcode8 code8_drive code8 100

.save v(vout)
.tran 0.5n 3.39u uic
.meas tran first_v find v(vout) at=2.38u
.meas tran second_v find v(vout) at=3.38u
.meas tran first_error_lsb param='(first_v - second_v)/(0.3/256)'
.meas tran second_from_ideal_lsb param='(second_v - 0.55 - first_code*0.3/256)/(0.3/256)'

.end
