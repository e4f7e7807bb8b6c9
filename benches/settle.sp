wincyc settle: full-scale steps, steps into the mid range, and each code after itself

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

* one load every 1 us from 0.5 us: -255 -255 +255 +255 -255 +0 +0 +255 +0 +255 +31 +31 -255 +31
* -255 +128 +128 +255 -128 -128, then the sequencer refreshes -128
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pulse(0 {vdd} 474.5n 1n 1n 49n 1u 20)
vcode_low code_low_drive 0 pwl(0 {vdd} 5024.5n {vdd} 5025.5n 0 7024.5n 0 7025.5n {vdd} 8024.5n {vdd} 8025.5n 0
+ 9024.5n 0 9025.5n {vdd} 15024.5n {vdd} 15025.5n 0 17024.5n 0 17025.5n {vdd} 18024.5n {vdd} 18025.5n 0)
vcode_mid code_mid_drive 0 pwl(0 {vdd} 5024.5n {vdd} 5025.5n 0 7024.5n 0 7025.5n {vdd} 8024.5n {vdd} 8025.5n 0
+ 9024.5n 0 9025.5n {vdd} 10024.5n {vdd} 10025.5n 0 12024.5n 0 12025.5n {vdd} 13024.5n {vdd} 13025.5n 0
+ 14024.5n 0 14025.5n {vdd} 15024.5n {vdd} 15025.5n 0 17024.5n 0 17025.5n {vdd} 18024.5n {vdd} 18025.5n 0)
vcode7 code7_drive 0 pwl(0 {vdd} 5024.5n {vdd} 5025.5n 0 7024.5n 0 7025.5n {vdd} 8024.5n {vdd} 8025.5n 0
+ 9024.5n 0 9025.5n {vdd} 10024.5n {vdd} 10025.5n 0 12024.5n 0 12025.5n {vdd} 13024.5n {vdd} 13025.5n 0
+ 14024.5n 0 14025.5n {vdd})
vcode8 code8_drive 0 pwl(0 {vdd} 2024.5n {vdd} 2025.5n 0 4024.5n 0 4025.5n {vdd} 5024.5n {vdd} 5025.5n 0
+ 12024.5n 0 12025.5n {vdd} 13024.5n {vdd} 13025.5n 0 14024.5n 0 14025.5n {vdd} 15024.5n {vdd} 15025.5n 0
+ 18024.5n 0 18025.5n {vdd})

* logic inputs through 100 ohm, code[4:0] and code[6:5] from one source each
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 code_low_drive code0 100
rcode1 code_low_drive code1 100
rcode2 code_low_drive code2 100
rcode3 code_low_drive code3 100
rcode4 code_low_drive code4 100
rcode5 code_mid_drive code5 100
rcode6 code_mid_drive code6 100
rcode7 code7_drive code7 100
rcode8 code8_drive code8 100

.save v(vout) v(xdut.ph) v(xdut.phw) v(xdut.s) v(vdd)
.control
set wr_singlescale
tran 0.5n 21.5u uic
wrdata vout.txt v(vout) v(xdut.ph) v(xdut.phw) v(xdut.s) v(vdd)
rusage time
.endc

.end
