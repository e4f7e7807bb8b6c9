wincyc reset_hold: rst_n falls while the hold gate tracks a -255 to +255 step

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

* -255 +255 -255 +255 loaded every 1 us from 0.5 us, rst_n low from 4.43 to 4.85 us,
* inside the last conversion's tracking window, and +0 converted after the reset
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd} 4429.5n {vdd} 4430.5n 0 4849.5n 0 4850.5n {vdd})
vload load_drive 0 pulse(0 {vdd} 474.5n 1n 1n 49n 1u 4)
vcode_low code_low_drive 0 {vdd}
vcode8 code8_drive 0 pwl(0 {vdd} 1024.5n {vdd} 1025.5n 0 2024.5n 0 2025.5n {vdd} 3024.5n {vdd} 3025.5n 0)

* logic inputs through 100 ohm, code[7:0] from one source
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
rcode7 code_low_drive code7 100
rcode8 code8_drive code8 100

.save v(vout) v(xdut.ph) v(xdut.phw) v(vm) v(vdd)
.control
set wr_singlescale
tran 0.5n 6.13u uic
wrdata vout.txt v(vout) v(xdut.ph) v(xdut.phw) v(vm) v(vdd)
rusage time
.endc

.end
