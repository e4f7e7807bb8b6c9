wincyc settle_fast: full-scale and half-scale steps at 20 MHz, references at 2.5 MHz

* written by wincyc/benches.py (make benches); edit that file, not this one

.include ../design/wincyc.spice

* supply and references, each reference through 200 ohm with 20 pF at the pin
vsupply vdd 0 {vdd}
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
+ 3.4495e-06 {vdd}
+ 3.4505e-06 0
+ 3.6495e-06 0
+ 3.6505e-06 {vdd}
+ 3.8495e-06 {vdd}
+ 3.8505e-06 0
+ 4.0495e-06 0
+ 4.0505e-06 {vdd}
+ 4.2495e-06 {vdd}
+ 4.2505e-06 0
+ 4.4495e-06 0
+ 4.4505e-06 {vdd}
+ 4.6495e-06 {vdd}
+ 4.6505e-06 0
+ 4.8495e-06 0
+ 4.8505e-06 {vdd}
+ 5.0495e-06 {vdd}
+ 5.0505e-06 0
+ 5.2495e-06 0
+ 5.2505e-06 {vdd}
+ 5.4495e-06 {vdd}
+ 5.4505e-06 0
+ 5.6495e-06 0
+ 5.6505e-06 {vdd}
+ 5.8495e-06 {vdd}
+ 5.8505e-06 0
+ 6.0495e-06 0
+ 6.0505e-06 {vdd}
+ 6.2495e-06 {vdd}
+ 6.2505e-06 0
+ 6.4495e-06 0
+ 6.4505e-06 {vdd}
+ 6.6495e-06 {vdd}
+ 6.6505e-06 0
+ 6.8495e-06 0
+ 6.8505e-06 {vdd}
+ 7.0495e-06 {vdd}
+ 7.0505e-06 0
+ 7.2495e-06 0
+ 7.2505e-06 {vdd}
+ 7.4495e-06 {vdd}
+ 7.4505e-06 0
+ 7.6495e-06 0
+ 7.6505e-06 {vdd}
+ 7.8495e-06 {vdd}
+ 7.8505e-06 0
+ 8.0495e-06 0
+ 8.0505e-06 {vdd}
+ 8.2495e-06 {vdd}
+ 8.2505e-06 0
+ 8.4495e-06 0
+ 8.4505e-06 {vdd}
+ 8.6495e-06 {vdd}
+ 8.6505e-06 0
+ 8.8495e-06 0
+ 8.8505e-06 {vdd}
+ 9.0495e-06 {vdd}
+ 9.0505e-06 0
+ 9.2495e-06 0
+ 9.2505e-06 {vdd}
+ 9.4495e-06 {vdd}
+ 9.4505e-06 0
+ 9.6495e-06 0
+ 9.6505e-06 {vdd}
+ 9.8495e-06 {vdd}
+ 9.8505e-06 0
+ 1.00495e-05 0
+ 1.00505e-05 {vdd}
+ 1.02495e-05 {vdd}
+ 1.02505e-05 0
+ 1.04495e-05 0
+ 1.04505e-05 {vdd}
+ 1.06495e-05 {vdd}
+ 1.06505e-05 0
+ 1.08495e-05 0
+ 1.08505e-05 {vdd}
+ 1.10495e-05 {vdd}
+ 1.10505e-05 0
+ 1.12495e-05 0
+ 1.12505e-05 {vdd}
+ 1.14495e-05 {vdd}
+ 1.14505e-05 0
+ 1.16495e-05 0
+ 1.16505e-05 {vdd}
+ 1.18495e-05 {vdd}
+ 1.18505e-05 0
+ 1.20495e-05 0
+ 1.20505e-05 {vdd}
+ 1.22495e-05 {vdd}
+ 1.22505e-05 0
+ 1.24495e-05 0
+ 1.24505e-05 {vdd}
+ 1.26495e-05 {vdd}
+ 1.26505e-05 0
+ 1.28495e-05 0
+ 1.28505e-05 {vdd}
+ 1.30495e-05 {vdd}
+ 1.30505e-05 0
+ 1.32495e-05 0
+ 1.32505e-05 {vdd}
+ 1.34495e-05 {vdd}
+ 1.34505e-05 0
+ 1.36495e-05 0
+ 1.36505e-05 {vdd}
+ 1.38495e-05 {vdd}
+ 1.38505e-05 0
+ 1.40495e-05 0
+ 1.40505e-05 {vdd}
+ 1.42495e-05 {vdd}
+ 1.42505e-05 0
+ 1.44495e-05 0
+ 1.44505e-05 {vdd}
+ 1.46495e-05 {vdd}
+ 1.46505e-05 0
+ 1.48495e-05 0
+ 1.48505e-05 {vdd}
+ 1.50495e-05 {vdd}
+ 1.50505e-05 0
+ 1.52495e-05 0
+ 1.52505e-05 {vdd}
+ 1.54495e-05 {vdd}
+ 1.54505e-05 0
+ 1.56495e-05 0
+ 1.56505e-05 {vdd}
+ 1.58495e-05 {vdd}
+ 1.58505e-05 0
+ 1.60495e-05 0
+ 1.60505e-05 {vdd}
+ 1.62495e-05 {vdd}
+ 1.62505e-05 0
+ 1.64495e-05 0
+ 1.64505e-05 {vdd}
+ 1.66495e-05 {vdd}
+ 1.66505e-05 0
+ 1.68495e-05 0
+ 1.68505e-05 {vdd}
+ 1.70495e-05 {vdd}
+ 1.70505e-05 0
+ 1.72495e-05 0
+ 1.72505e-05 {vdd}
+ 1.74495e-05 {vdd}
+ 1.74505e-05 0
+ 1.76495e-05 0
+ 1.76505e-05 {vdd}
+ 1.78495e-05 {vdd}
+ 1.78505e-05 0
+ 1.80495e-05 0
+ 1.80505e-05 {vdd}
+ 1.82495e-05 {vdd}
+ 1.82505e-05 0
+ 1.84495e-05 0
+ 1.84505e-05 {vdd}
+ 1.86495e-05 {vdd}
+ 1.86505e-05 0
+ 1.88495e-05 0
+ 1.88505e-05 {vdd}
+ 1.90495e-05 {vdd}
+ 1.90505e-05 0
+ 1.92495e-05 0
+ 1.92505e-05 {vdd}
+ 1.94495e-05 {vdd}
+ 1.94505e-05 0
+ 1.96495e-05 0
+ 1.96505e-05 {vdd}
+ 1.98495e-05 {vdd}
+ 1.98505e-05 0
+ 2.00495e-05 0
+ 2.00505e-05 {vdd}
+ 2.02495e-05 {vdd}
+ 2.02505e-05 0
+ 2.04495e-05 0
+ 2.04505e-05 {vdd}
+ 2.06495e-05 {vdd}
+ 2.06505e-05 0
+ 2.08495e-05 0
+ 2.08505e-05 {vdd}
+ 2.10495e-05 {vdd}
+ 2.10505e-05 0
+ 2.12495e-05 0
+ 2.12505e-05 {vdd}
+ 2.14495e-05 {vdd}
+ 2.14505e-05 0
+ 2.16495e-05 0
+ 2.16505e-05 {vdd}
+ 2.18495e-05 {vdd}
+ 2.18505e-05 0
+ 2.20495e-05 0
+ 2.20505e-05 {vdd}
+ 2.22495e-05 {vdd}
+ 2.22505e-05 0
+ 2.24495e-05 0
+ 2.24505e-05 {vdd}
+ 2.26495e-05 {vdd}
+ )

vrst rst_drive 0 pwl(
+ 0 0
+ 1.495e-07 0
+ 1.505e-07 {vdd}
+ )

vload load_drive 0 pwl(
+ 0 0
+ 2.245e-07 0
+ 2.255e-07 {vdd}
+ )

vcode0 code0_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ 1.8495e-06 0
+ 1.8505e-06 {vdd}
+ 2.3495e-06 {vdd}
+ 2.3505e-06 0
+ 2.8495e-06 0
+ 2.8505e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
+ )

vcode1 code1_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ 1.8495e-06 0
+ 1.8505e-06 {vdd}
+ 2.3495e-06 {vdd}
+ 2.3505e-06 0
+ 2.8495e-06 0
+ 2.8505e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
+ )

vcode2 code2_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ 1.8495e-06 0
+ 1.8505e-06 {vdd}
+ 2.3495e-06 {vdd}
+ 2.3505e-06 0
+ 2.8495e-06 0
+ 2.8505e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
+ )

vcode3 code3_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ 1.8495e-06 0
+ 1.8505e-06 {vdd}
+ 2.3495e-06 {vdd}
+ 2.3505e-06 0
+ 2.8495e-06 0
+ 2.8505e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
+ )

vcode4 code4_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ 1.8495e-06 0
+ 1.8505e-06 {vdd}
+ 2.3495e-06 {vdd}
+ 2.3505e-06 0
+ 2.8495e-06 0
+ 2.8505e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
+ )

vcode5 code5_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ 1.8495e-06 0
+ 1.8505e-06 {vdd}
+ 2.3495e-06 {vdd}
+ 2.3505e-06 0
+ 2.8495e-06 0
+ 2.8505e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
+ )

vcode6 code6_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ 1.8495e-06 0
+ 1.8505e-06 {vdd}
+ 2.3495e-06 {vdd}
+ 2.3505e-06 0
+ 2.8495e-06 0
+ 2.8505e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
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
+ 3.495e-07 {vdd}
+ 3.505e-07 0
+ 8.495e-07 0
+ 8.505e-07 {vdd}
+ 1.3495e-06 {vdd}
+ 1.3505e-06 0
+ 2.3495e-06 0
+ 2.3505e-06 {vdd}
+ 2.8495e-06 {vdd}
+ 2.8505e-06 0
+ 4.0495e-06 0
+ 4.0505e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
+ 1.20495e-05 0
+ 1.20505e-05 {vdd}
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

.tran 0.5n 2.265e-05
.save v(vout) v(xdut.s)
.meas tran v_p255 find v(vout) at=1.0776e-05
.meas tran v_m255 find v(vout) at=1.4776e-05
.meas tran v_p128 find v(vout) at=1.8776e-05
.meas tran v_m128 find v(vout) at=2.258e-05

.control
set wr_singlescale
run
wrdata vout.txt v(vout) v(xdut.s)
.endc

.end
