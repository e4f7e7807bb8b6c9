wincyc settle_fast: full-scale and half-scale steps at 20 MHz, references at 2.5 MHz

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
+ 1.995e-07 0
+ 2.005e-07 {vdd}
+ 2.245e-07 {vdd}
+ 2.255e-07 0
+ 2.495e-07 0
+ 2.505e-07 {vdd}
+ 2.745e-07 {vdd}
+ 2.755e-07 0
+ 2.995e-07 0
+ 3.005e-07 {vdd}
+ 3.245e-07 {vdd}
+ 3.255e-07 0
+ 3.495e-07 0
+ 3.505e-07 {vdd}
+ 3.745e-07 {vdd}
+ 3.755e-07 0
+ 3.995e-07 0
+ 4.005e-07 {vdd}
+ 4.245e-07 {vdd}
+ 4.255e-07 0
+ 4.495e-07 0
+ 4.505e-07 {vdd}
+ 4.745e-07 {vdd}
+ 4.755e-07 0
+ 4.995e-07 0
+ 5.005e-07 {vdd}
+ 5.245e-07 {vdd}
+ 5.255e-07 0
+ 5.495e-07 0
+ 5.505e-07 {vdd}
+ 5.745e-07 {vdd}
+ 5.755e-07 0
+ 5.995e-07 0
+ 6.005e-07 {vdd}
+ 6.245e-07 {vdd}
+ 6.255e-07 0
+ 6.495e-07 0
+ 6.505e-07 {vdd}
+ 6.745e-07 {vdd}
+ 6.755e-07 0
+ 6.995e-07 0
+ 7.005e-07 {vdd}
+ 7.245e-07 {vdd}
+ 7.255e-07 0
+ 7.495e-07 0
+ 7.505e-07 {vdd}
+ 7.745e-07 {vdd}
+ 7.755e-07 0
+ 7.995e-07 0
+ 8.005e-07 {vdd}
+ 8.245e-07 {vdd}
+ 8.255e-07 0
+ 8.495e-07 0
+ 8.505e-07 {vdd}
+ 8.745e-07 {vdd}
+ 8.755e-07 0
+ 8.995e-07 0
+ 9.005e-07 {vdd}
+ 9.245e-07 {vdd}
+ 9.255e-07 0
+ 9.495e-07 0
+ 9.505e-07 {vdd}
+ 9.745e-07 {vdd}
+ 9.755e-07 0
+ 9.995e-07 0
+ 1.0005e-06 {vdd}
+ 1.0245e-06 {vdd}
+ 1.0255e-06 0
+ 1.0495e-06 0
+ 1.0505e-06 {vdd}
+ 1.0745e-06 {vdd}
+ 1.0755e-06 0
+ 1.0995e-06 0
+ 1.1005e-06 {vdd}
+ 1.1245e-06 {vdd}
+ 1.1255e-06 0
+ 1.1495e-06 0
+ 1.1505e-06 {vdd}
+ 1.1745e-06 {vdd}
+ 1.1755e-06 0
+ 1.1995e-06 0
+ 1.2005e-06 {vdd}
+ 1.2245e-06 {vdd}
+ 1.2255e-06 0
+ 1.2495e-06 0
+ 1.2505e-06 {vdd}
+ 1.2745e-06 {vdd}
+ 1.2755e-06 0
+ 1.2995e-06 0
+ 1.3005e-06 {vdd}
+ 1.3245e-06 {vdd}
+ 1.3255e-06 0
+ 1.3495e-06 0
+ 1.3505e-06 {vdd}
+ 1.3745e-06 {vdd}
+ 1.3755e-06 0
+ 1.3995e-06 0
+ 1.4005e-06 {vdd}
+ 1.4245e-06 {vdd}
+ 1.4255e-06 0
+ 1.4495e-06 0
+ 1.4505e-06 {vdd}
+ 1.4745e-06 {vdd}
+ 1.4755e-06 0
+ 1.4995e-06 0
+ 1.5005e-06 {vdd}
+ 1.5245e-06 {vdd}
+ 1.5255e-06 0
+ 1.5495e-06 0
+ 1.5505e-06 {vdd}
+ 1.5745e-06 {vdd}
+ 1.5755e-06 0
+ 1.5995e-06 0
+ 1.6005e-06 {vdd}
+ 1.6245e-06 {vdd}
+ 1.6255e-06 0
+ 1.6495e-06 0
+ 1.6505e-06 {vdd}
+ 1.6745e-06 {vdd}
+ 1.6755e-06 0
+ 1.6995e-06 0
+ 1.7005e-06 {vdd}
+ 1.7245e-06 {vdd}
+ 1.7255e-06 0
+ 1.7495e-06 0
+ 1.7505e-06 {vdd}
+ 1.7745e-06 {vdd}
+ 1.7755e-06 0
+ 1.7995e-06 0
+ 1.8005e-06 {vdd}
+ 1.8245e-06 {vdd}
+ 1.8255e-06 0
+ 1.8495e-06 0
+ 1.8505e-06 {vdd}
+ 1.8745e-06 {vdd}
+ 1.8755e-06 0
+ 1.8995e-06 0
+ 1.9005e-06 {vdd}
+ 1.9245e-06 {vdd}
+ 1.9255e-06 0
+ 1.9495e-06 0
+ 1.9505e-06 {vdd}
+ 1.9745e-06 {vdd}
+ 1.9755e-06 0
+ 1.9995e-06 0
+ 2.0005e-06 {vdd}
+ 2.0245e-06 {vdd}
+ 2.0255e-06 0
+ 2.0495e-06 0
+ 2.0505e-06 {vdd}
+ 2.0745e-06 {vdd}
+ 2.0755e-06 0
+ 2.0995e-06 0
+ 2.1005e-06 {vdd}
+ 2.1245e-06 {vdd}
+ 2.1255e-06 0
+ 2.1495e-06 0
+ 2.1505e-06 {vdd}
+ 2.1745e-06 {vdd}
+ 2.1755e-06 0
+ 2.1995e-06 0
+ 2.2005e-06 {vdd}
+ 2.2245e-06 {vdd}
+ 2.2255e-06 0
+ 2.2495e-06 0
+ 2.2505e-06 {vdd}
+ 2.2745e-06 {vdd}
+ 2.2755e-06 0
+ 2.2995e-06 0
+ 2.3005e-06 {vdd}
+ 2.3245e-06 {vdd}
+ 2.3255e-06 0
+ 2.3495e-06 0
+ 2.3505e-06 {vdd}
+ 2.3745e-06 {vdd}
+ 2.3755e-06 0
+ 2.3995e-06 0
+ 2.4005e-06 {vdd}
+ 2.4245e-06 {vdd}
+ 2.4255e-06 0
+ 2.4495e-06 0
+ 2.4505e-06 {vdd}
+ 2.4745e-06 {vdd}
+ 2.4755e-06 0
+ 2.4995e-06 0
+ 2.5005e-06 {vdd}
+ 2.5245e-06 {vdd}
+ 2.5255e-06 0
+ 2.5495e-06 0
+ 2.5505e-06 {vdd}
+ 2.5745e-06 {vdd}
+ 2.5755e-06 0
+ 2.5995e-06 0
+ 2.6005e-06 {vdd}
+ 2.6245e-06 {vdd}
+ 2.6255e-06 0
+ 2.6495e-06 0
+ 2.6505e-06 {vdd}
+ 2.6745e-06 {vdd}
+ 2.6755e-06 0
+ 2.6995e-06 0
+ 2.7005e-06 {vdd}
+ 2.7245e-06 {vdd}
+ 2.7255e-06 0
+ 2.7495e-06 0
+ 2.7505e-06 {vdd}
+ 2.7745e-06 {vdd}
+ 2.7755e-06 0
+ 2.7995e-06 0
+ 2.8005e-06 {vdd}
+ 2.8245e-06 {vdd}
+ 2.8255e-06 0
+ 2.8495e-06 0
+ 2.8505e-06 {vdd}
+ 2.8745e-06 {vdd}
+ 2.8755e-06 0
+ 2.8995e-06 0
+ 2.9005e-06 {vdd}
+ 2.9245e-06 {vdd}
+ 2.9255e-06 0
+ 2.9495e-06 0
+ 2.9505e-06 {vdd}
+ 2.9745e-06 {vdd}
+ 2.9755e-06 0
+ 2.9995e-06 0
+ 3.0005e-06 {vdd}
+ 3.0245e-06 {vdd}
+ 3.0255e-06 0
+ 3.0495e-06 0
+ 3.0505e-06 {vdd}
+ 3.0745e-06 {vdd}
+ 3.0755e-06 0
+ 3.0995e-06 0
+ 3.1005e-06 {vdd}
+ 3.1245e-06 {vdd}
+ 3.1255e-06 0
+ 3.1495e-06 0
+ 3.1505e-06 {vdd}
+ 3.1745e-06 {vdd}
+ 3.1755e-06 0
+ 3.1995e-06 0
+ 3.2005e-06 {vdd}
+ 3.2245e-06 {vdd}
+ 3.2255e-06 0
+ 3.2495e-06 0
+ 3.2505e-06 {vdd}
+ 3.2745e-06 {vdd}
+ 3.2755e-06 0
+ 3.2995e-06 0
+ 3.3005e-06 {vdd}
+ 3.3245e-06 {vdd}
+ 3.3255e-06 0
+ 3.3495e-06 0
+ 3.3505e-06 {vdd}
+ 3.5495e-06 {vdd}
+ 3.5505e-06 0
+ 3.7495e-06 0
+ 3.7505e-06 {vdd}
+ 3.9495e-06 {vdd}
+ 3.9505e-06 0
+ 4.1495e-06 0
+ 4.1505e-06 {vdd}
+ 4.3495e-06 {vdd}
+ 4.3505e-06 0
+ 4.5495e-06 0
+ 4.5505e-06 {vdd}
+ 4.7495e-06 {vdd}
+ 4.7505e-06 0
+ 4.9495e-06 0
+ 4.9505e-06 {vdd}
+ 5.1495e-06 {vdd}
+ 5.1505e-06 0
+ 5.3495e-06 0
+ 5.3505e-06 {vdd}
+ 5.5495e-06 {vdd}
+ 5.5505e-06 0
+ 5.7495e-06 0
+ 5.7505e-06 {vdd}
+ 5.9495e-06 {vdd}
+ 5.9505e-06 0
+ 6.1495e-06 0
+ 6.1505e-06 {vdd}
+ 6.3495e-06 {vdd}
+ 6.3505e-06 0
+ 6.5495e-06 0
+ 6.5505e-06 {vdd}
+ 6.7495e-06 {vdd}
+ 6.7505e-06 0
+ 6.9495e-06 0
+ 6.9505e-06 {vdd}
+ 7.1495e-06 {vdd}
+ 7.1505e-06 0
+ 7.3495e-06 0
+ 7.3505e-06 {vdd}
+ 7.5495e-06 {vdd}
+ 7.5505e-06 0
+ 7.7495e-06 0
+ 7.7505e-06 {vdd}
+ 7.9495e-06 {vdd}
+ 7.9505e-06 0
+ 8.1495e-06 0
+ 8.1505e-06 {vdd}
+ 8.3495e-06 {vdd}
+ 8.3505e-06 0
+ 8.5495e-06 0
+ 8.5505e-06 {vdd}
+ 8.7495e-06 {vdd}
+ 8.7505e-06 0
+ 8.9495e-06 0
+ 8.9505e-06 {vdd}
+ 9.1495e-06 {vdd}
+ 9.1505e-06 0
+ 9.3495e-06 0
+ 9.3505e-06 {vdd}
+ 9.5495e-06 {vdd}
+ 9.5505e-06 0
+ 9.7495e-06 0
+ 9.7505e-06 {vdd}
+ 9.9495e-06 {vdd}
+ 9.9505e-06 0
+ 1.01495e-05 0
+ 1.01505e-05 {vdd}
+ 1.03495e-05 {vdd}
+ 1.03505e-05 0
+ 1.05495e-05 0
+ 1.05505e-05 {vdd}
+ 1.07495e-05 {vdd}
+ 1.07505e-05 0
+ 1.09495e-05 0
+ 1.09505e-05 {vdd}
+ 1.11495e-05 {vdd}
+ 1.11505e-05 0
+ 1.13495e-05 0
+ 1.13505e-05 {vdd}
+ 1.15495e-05 {vdd}
+ 1.15505e-05 0
+ 1.17495e-05 0
+ 1.17505e-05 {vdd}
+ 1.19495e-05 {vdd}
+ 1.19505e-05 0
+ 1.21495e-05 0
+ 1.21505e-05 {vdd}
+ 1.23495e-05 {vdd}
+ 1.23505e-05 0
+ 1.25495e-05 0
+ 1.25505e-05 {vdd}
+ 1.27495e-05 {vdd}
+ 1.27505e-05 0
+ 1.29495e-05 0
+ 1.29505e-05 {vdd}
+ 1.31495e-05 {vdd}
+ 1.31505e-05 0
+ 1.33495e-05 0
+ 1.33505e-05 {vdd}
+ 1.35495e-05 {vdd}
+ 1.35505e-05 0
+ 1.37495e-05 0
+ 1.37505e-05 {vdd}
+ 1.39495e-05 {vdd}
+ 1.39505e-05 0
+ 1.41495e-05 0
+ 1.41505e-05 {vdd}
+ 1.43495e-05 {vdd}
+ 1.43505e-05 0
+ 1.45495e-05 0
+ 1.45505e-05 {vdd}
+ 1.47495e-05 {vdd}
+ 1.47505e-05 0
+ 1.49495e-05 0
+ 1.49505e-05 {vdd}
+ 1.51495e-05 {vdd}
+ 1.51505e-05 0
+ 1.53495e-05 0
+ 1.53505e-05 {vdd}
+ 1.55495e-05 {vdd}
+ 1.55505e-05 0
+ 1.57495e-05 0
+ 1.57505e-05 {vdd}
+ 1.59495e-05 {vdd}
+ 1.59505e-05 0
+ 1.61495e-05 0
+ 1.61505e-05 {vdd}
+ 1.63495e-05 {vdd}
+ 1.63505e-05 0
+ 1.65495e-05 0
+ 1.65505e-05 {vdd}
+ 1.67495e-05 {vdd}
+ 1.67505e-05 0
+ 1.69495e-05 0
+ 1.69505e-05 {vdd}
+ 1.71495e-05 {vdd}
+ 1.71505e-05 0
+ 1.73495e-05 0
+ 1.73505e-05 {vdd}
+ 1.75495e-05 {vdd}
+ 1.75505e-05 0
+ 1.77495e-05 0
+ 1.77505e-05 {vdd}
+ 1.79495e-05 {vdd}
+ 1.79505e-05 0
+ 1.81495e-05 0
+ 1.81505e-05 {vdd}
+ 1.83495e-05 {vdd}
+ 1.83505e-05 0
+ 1.85495e-05 0
+ 1.85505e-05 {vdd}
+ 1.87495e-05 {vdd}
+ 1.87505e-05 0
+ 1.89495e-05 0
+ 1.89505e-05 {vdd}
+ 1.91495e-05 {vdd}
+ 1.91505e-05 0
+ 1.93495e-05 0
+ 1.93505e-05 {vdd}
+ 1.95495e-05 {vdd}
+ 1.95505e-05 0
+ 1.97495e-05 0
+ )

vrst rst_drive 0 pwl(
+ 0 0
+ 2.495e-07 0
+ 2.505e-07 {vdd}
+ )

vload load_drive 0 pwl(
+ 0 0
+ 3.245e-07 0
+ 3.255e-07 {vdd}
+ )

vcode0 code0_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 1.9495e-06 0
+ 1.9505e-06 {vdd}
+ 2.4495e-06 {vdd}
+ 2.4505e-06 0
+ 2.9495e-06 0
+ 2.9505e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
+ )

vcode1 code1_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 1.9495e-06 0
+ 1.9505e-06 {vdd}
+ 2.4495e-06 {vdd}
+ 2.4505e-06 0
+ 2.9495e-06 0
+ 2.9505e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
+ )

vcode2 code2_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 1.9495e-06 0
+ 1.9505e-06 {vdd}
+ 2.4495e-06 {vdd}
+ 2.4505e-06 0
+ 2.9495e-06 0
+ 2.9505e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
+ )

vcode3 code3_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 1.9495e-06 0
+ 1.9505e-06 {vdd}
+ 2.4495e-06 {vdd}
+ 2.4505e-06 0
+ 2.9495e-06 0
+ 2.9505e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
+ )

vcode4 code4_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 1.9495e-06 0
+ 1.9505e-06 {vdd}
+ 2.4495e-06 {vdd}
+ 2.4505e-06 0
+ 2.9495e-06 0
+ 2.9505e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
+ )

vcode5 code5_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 1.9495e-06 0
+ 1.9505e-06 {vdd}
+ 2.4495e-06 {vdd}
+ 2.4505e-06 0
+ 2.9495e-06 0
+ 2.9505e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
+ )

vcode6 code6_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 1.9495e-06 0
+ 1.9505e-06 {vdd}
+ 2.4495e-06 {vdd}
+ 2.4505e-06 0
+ 2.9495e-06 0
+ 2.9505e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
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
+ 4.495e-07 {vdd}
+ 4.505e-07 0
+ 9.495e-07 0
+ 9.505e-07 {vdd}
+ 1.4495e-06 {vdd}
+ 1.4505e-06 0
+ 2.4495e-06 0
+ 2.4505e-06 {vdd}
+ 2.9495e-06 {vdd}
+ 2.9505e-06 0
+ 4.1495e-06 0
+ 4.1505e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
+ 1.21495e-05 0
+ 1.21505e-05 {vdd}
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

.tran 0.5n 1.975e-05 uic
.save v(vout) v(xdut.s)
.meas tran v_p255 find v(vout) at=1.0876e-05
.meas tran v_m255 find v(vout) at=1.4876e-05
.meas tran v_p128 find v(vout) at=1.8876e-05
.meas tran v_m128 find v(vout) at=1.974e-05

.control
set wr_singlescale
run
wrdata vout.txt v(vout) v(xdut.s)
.endc

.end
