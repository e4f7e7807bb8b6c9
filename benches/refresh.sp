wincyc refresh: one load of -255, then the sequencer refreshes it with load low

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
+ 1.3995e-06 0
+ 1.4005e-06 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 1.4995e-06 0
+ 1.5005e-06 {vdd}
+ 1.5495e-06 {vdd}
+ 1.5505e-06 0
+ 1.5995e-06 0
+ 1.6005e-06 {vdd}
+ 1.6495e-06 {vdd}
+ 1.6505e-06 0
+ 1.6995e-06 0
+ 1.7005e-06 {vdd}
+ 1.7495e-06 {vdd}
+ 1.7505e-06 0
+ 1.7995e-06 0
+ 1.8005e-06 {vdd}
+ 1.8495e-06 {vdd}
+ 1.8505e-06 0
+ 1.8995e-06 0
+ 1.9005e-06 {vdd}
+ 1.9495e-06 {vdd}
+ 1.9505e-06 0
+ 1.9995e-06 0
+ 2.0005e-06 {vdd}
+ 2.0495e-06 {vdd}
+ 2.0505e-06 0
+ 2.0995e-06 0
+ 2.1005e-06 {vdd}
+ 2.1495e-06 {vdd}
+ 2.1505e-06 0
+ 2.1995e-06 0
+ 2.2005e-06 {vdd}
+ 2.2495e-06 {vdd}
+ 2.2505e-06 0
+ 2.2995e-06 0
+ 2.3005e-06 {vdd}
+ 2.3495e-06 {vdd}
+ 2.3505e-06 0
+ 2.3995e-06 0
+ 2.4005e-06 {vdd}
+ 2.4495e-06 {vdd}
+ 2.4505e-06 0
+ 2.4995e-06 0
+ 2.5005e-06 {vdd}
+ 2.5495e-06 {vdd}
+ 2.5505e-06 0
+ 2.5995e-06 0
+ 2.6005e-06 {vdd}
+ 2.6495e-06 {vdd}
+ 2.6505e-06 0
+ 2.6995e-06 0
+ 2.7005e-06 {vdd}
+ 2.7495e-06 {vdd}
+ 2.7505e-06 0
+ 2.7995e-06 0
+ 2.8005e-06 {vdd}
+ 2.8495e-06 {vdd}
+ 2.8505e-06 0
+ 2.8995e-06 0
+ 2.9005e-06 {vdd}
+ 2.9495e-06 {vdd}
+ 2.9505e-06 0
+ 2.9995e-06 0
+ 3.0005e-06 {vdd}
+ 3.0495e-06 {vdd}
+ 3.0505e-06 0
+ 3.0995e-06 0
+ 3.1005e-06 {vdd}
+ 3.1495e-06 {vdd}
+ 3.1505e-06 0
+ 3.1995e-06 0
+ 3.2005e-06 {vdd}
+ 3.2495e-06 {vdd}
+ 3.2505e-06 0
+ 3.2995e-06 0
+ 3.3005e-06 {vdd}
+ 3.3495e-06 {vdd}
+ 3.3505e-06 0
+ 3.3995e-06 0
+ 3.4005e-06 {vdd}
+ 3.4495e-06 {vdd}
+ 3.4505e-06 0
+ 3.4995e-06 0
+ 3.5005e-06 {vdd}
+ 3.5495e-06 {vdd}
+ 3.5505e-06 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 3.6495e-06 {vdd}
+ 3.6505e-06 0
+ 3.6995e-06 0
+ 3.7005e-06 {vdd}
+ 3.7495e-06 {vdd}
+ 3.7505e-06 0
+ 3.7995e-06 0
+ 3.8005e-06 {vdd}
+ 3.8495e-06 {vdd}
+ 3.8505e-06 0
+ 3.8995e-06 0
+ 3.9005e-06 {vdd}
+ 3.9495e-06 {vdd}
+ 3.9505e-06 0
+ 3.9995e-06 0
+ 4.0005e-06 {vdd}
+ 4.0495e-06 {vdd}
+ 4.0505e-06 0
+ 4.0995e-06 0
+ 4.1005e-06 {vdd}
+ 4.1495e-06 {vdd}
+ 4.1505e-06 0
+ 4.1995e-06 0
+ 4.2005e-06 {vdd}
+ 4.2495e-06 {vdd}
+ 4.2505e-06 0
+ 4.2995e-06 0
+ 4.3005e-06 {vdd}
+ 4.3495e-06 {vdd}
+ 4.3505e-06 0
+ 4.3995e-06 0
+ 4.4005e-06 {vdd}
+ 4.4495e-06 {vdd}
+ 4.4505e-06 0
+ 4.4995e-06 0
+ 4.5005e-06 {vdd}
+ 4.5495e-06 {vdd}
+ 4.5505e-06 0
+ 4.5995e-06 0
+ 4.6005e-06 {vdd}
+ 4.6495e-06 {vdd}
+ 4.6505e-06 0
+ 4.6995e-06 0
+ 4.7005e-06 {vdd}
+ 4.7495e-06 {vdd}
+ 4.7505e-06 0
+ 4.7995e-06 0
+ 4.8005e-06 {vdd}
+ 4.8495e-06 {vdd}
+ 4.8505e-06 0
+ 4.8995e-06 0
+ 4.9005e-06 {vdd}
+ 4.9495e-06 {vdd}
+ 4.9505e-06 0
+ 4.9995e-06 0
+ 5.0005e-06 {vdd}
+ 5.0495e-06 {vdd}
+ 5.0505e-06 0
+ 5.0995e-06 0
+ 5.1005e-06 {vdd}
+ 5.1495e-06 {vdd}
+ 5.1505e-06 0
+ 5.1995e-06 0
+ 5.2005e-06 {vdd}
+ 5.2495e-06 {vdd}
+ 5.2505e-06 0
+ 5.2995e-06 0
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
+ 3.495e-07 {vdd}
+ 3.505e-07 0
+ )

vcode0 code0_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ )

vcode1 code1_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ )

vcode2 code2_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ )

vcode3 code3_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ )

vcode4 code4_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ )

vcode5 code5_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ )

vcode6 code6_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ )

vcode7 code7_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ )

vcode8 code8_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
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

.tran 0.5n 5.3e-06 uic
.save v(vout) v(xdut.s)


.control
set wr_singlescale
run
wrdata vout.txt v(vout) v(xdut.s)
.endc

.end
