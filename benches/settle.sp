wincyc settle: full-scale and half-scale steps at 10 MHz, references at 5 MHz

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

* steps -255 +255 -255 +128 +255 -128 loaded every 1 us from 0.5 us, -128 loaded again at 6.5 us
* so that the last step's hold interval is a 10 MHz one, then references +255 -255 +128 -128
* every 2 us from 7.5 us
vclk_fast clk_fast 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n 74)
vclk_slow clk_drive clk_fast pulse(0 {vdd} 7499.5n 1n 1n 99n 200n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload_fast load_fast 0 pulse(0 {vdd} 474.5n 1n 1n 49n 1u 8)
vload_slow load_drive load_fast pulse(0 {vdd} 9474.5n 1n 1n 49n 2u 3)
vcode_low code_low_drive 0 pwl(0 {vdd} 3024.5n {vdd} 3025.5n 0 4024.5n 0 4025.5n {vdd} 5024.5n {vdd} 5025.5n 0 7024.5n 0 7025.5n {vdd} 10549.5n {vdd} 10550.5n 0)
vcode7 code7_drive 0 {vdd}
vcode8 code8_drive 0 pwl(0 {vdd} 1024.5n {vdd} 1025.5n 0 2024.5n 0 2025.5n {vdd} 3024.5n {vdd} 3025.5n 0 5024.5n 0 5025.5n {vdd} 7024.5n {vdd} 7025.5n 0 8549.5n 0 8550.5n {vdd} 10549.5n {vdd} 10550.5n 0 12549.5n 0 12550.5n {vdd})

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
rcode7 code7_drive code7 100
rcode8 code8_drive code8 100

.save v(vout) v(xdut.ph) v(xdut.phw) v(xdut.s) v(vdd)
.control
set wr_singlescale
tran 0.5n 15.62u uic
wrdata vout.txt v(vout) v(xdut.ph) v(xdut.phw) v(xdut.s) v(vdd)
rusage time
.endc

.end
