wincyc injection: amplifier output after each bit cycle of a +0 conversion

* written by wincyc/benches.py (make benches); edit that file, not this one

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

* regulator input and busy load
cregulator vout 0 1p
cbusy busy 0 10f

* clock, reset, load and code through 100 ohm
vclk clk_drive 0 pwl(
+ 0 0
+ 9.95e-08 0
+ 1.005e-07 {vdd}
+ 1.495e-07 {vdd}
+ 1.505e-07 0
+ 1.995e-07 0
+ 2.005e-07 {vdd}
+ 2.495e-07 {vdd}
+ 2.505e-07 0
+ 2.995e-07 0
+ 3.005e-07 {vdd}
+ 3.495e-07 {vdd}
+ 3.505e-07 0
+ 3.995e-07 0
+ 4.005e-07 {vdd}
+ 4.495e-07 {vdd}
+ 4.505e-07 0
+ 4.995e-07 0
+ 5.005e-07 {vdd}
+ 5.495e-07 {vdd}
+ 5.505e-07 0
+ 5.995e-07 0
+ 6.005e-07 {vdd}
+ 6.495e-07 {vdd}
+ 6.505e-07 0
+ 6.995e-07 0
+ 7.005e-07 {vdd}
+ 7.495e-07 {vdd}
+ 7.505e-07 0
+ 7.995e-07 0
+ 8.005e-07 {vdd}
+ 8.495e-07 {vdd}
+ 8.505e-07 0
+ 8.995e-07 0
+ 9.005e-07 {vdd}
+ 9.495e-07 {vdd}
+ 9.505e-07 0
+ 9.995e-07 0
+ 1.0005e-06 {vdd}
+ 1.0495e-06 {vdd}
+ 1.0505e-06 0
+ 1.0995e-06 0
+ 1.1005e-06 {vdd}
+ 1.1495e-06 {vdd}
+ 1.1505e-06 0
+ 1.1995e-06 0
+ 1.2005e-06 {vdd}
+ 1.2495e-06 {vdd}
+ 1.2505e-06 0
+ 1.2995e-06 0
+ 1.3005e-06 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ )

vrst rst_drive 0 pwl(
+ 0 0
+ 2.495e-07 0
+ 2.505e-07 {vdd}
+ )

vload load_drive 0 pwl(
+ 0 0
+ 2.495e-07 0
+ 2.505e-07 {vdd}
+ )

vcode0 code0_drive 0 pwl(
+ 0 0
+ )

vcode1 code1_drive 0 pwl(
+ 0 0
+ )

vcode2 code2_drive 0 pwl(
+ 0 0
+ )

vcode3 code3_drive 0 pwl(
+ 0 0
+ )

vcode4 code4_drive 0 pwl(
+ 0 0
+ )

vcode5 code5_drive 0 pwl(
+ 0 0
+ )

vcode6 code6_drive 0 pwl(
+ 0 0
+ )

vcode7 code7_drive 0 pwl(
+ 0 0
+ )

vcode8 code8_drive 0 pwl(
+ 0 0
+ )

rclk clk_drive clk 100
rrst_n rst_drive rst_n 100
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

.tran 0.5n 1.4e-06 uic
.save v(xdut.o) v(vm)
.meas tran o_1 find v(xdut.o) at=5.47e-07
.meas tran o_2 find v(xdut.o) at=6.47e-07
.meas tran o_3 find v(xdut.o) at=7.47e-07
.meas tran o_4 find v(xdut.o) at=8.47e-07
.meas tran o_5 find v(xdut.o) at=9.47e-07
.meas tran o_6 find v(xdut.o) at=1.047e-06
.meas tran o_7 find v(xdut.o) at=1.147e-06
.meas tran o_vm find v(vm) at=1.3e-06

.end
