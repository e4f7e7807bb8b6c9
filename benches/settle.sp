wincyc settle: full-scale and half-scale steps at 10 MHz, references at 2.5 MHz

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
+ 5.3005e-06 {vdd}
+ 5.3495e-06 {vdd}
+ 5.3505e-06 0
+ 5.3995e-06 0
+ 5.4005e-06 {vdd}
+ 5.4495e-06 {vdd}
+ 5.4505e-06 0
+ 5.4995e-06 0
+ 5.5005e-06 {vdd}
+ 5.5495e-06 {vdd}
+ 5.5505e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 5.6495e-06 {vdd}
+ 5.6505e-06 0
+ 5.6995e-06 0
+ 5.7005e-06 {vdd}
+ 5.7495e-06 {vdd}
+ 5.7505e-06 0
+ 5.7995e-06 0
+ 5.8005e-06 {vdd}
+ 5.8495e-06 {vdd}
+ 5.8505e-06 0
+ 5.8995e-06 0
+ 5.9005e-06 {vdd}
+ 5.9495e-06 {vdd}
+ 5.9505e-06 0
+ 5.9995e-06 0
+ 6.0005e-06 {vdd}
+ 6.0495e-06 {vdd}
+ 6.0505e-06 0
+ 6.0995e-06 0
+ 6.1005e-06 {vdd}
+ 6.1495e-06 {vdd}
+ 6.1505e-06 0
+ 6.1995e-06 0
+ 6.2005e-06 {vdd}
+ 6.2495e-06 {vdd}
+ 6.2505e-06 0
+ 6.2995e-06 0
+ 6.3005e-06 {vdd}
+ 6.3495e-06 {vdd}
+ 6.3505e-06 0
+ 6.3995e-06 0
+ 6.4005e-06 {vdd}
+ 6.5995e-06 {vdd}
+ 6.6005e-06 0
+ 6.7995e-06 0
+ 6.8005e-06 {vdd}
+ 6.9995e-06 {vdd}
+ 7.0005e-06 0
+ 7.1995e-06 0
+ 7.2005e-06 {vdd}
+ 7.3995e-06 {vdd}
+ 7.4005e-06 0
+ 7.5995e-06 0
+ 7.6005e-06 {vdd}
+ 7.7995e-06 {vdd}
+ 7.8005e-06 0
+ 7.9995e-06 0
+ 8.0005e-06 {vdd}
+ 8.1995e-06 {vdd}
+ 8.2005e-06 0
+ 8.3995e-06 0
+ 8.4005e-06 {vdd}
+ 8.5995e-06 {vdd}
+ 8.6005e-06 0
+ 8.7995e-06 0
+ 8.8005e-06 {vdd}
+ 8.9995e-06 {vdd}
+ 9.0005e-06 0
+ 9.1995e-06 0
+ 9.2005e-06 {vdd}
+ 9.3995e-06 {vdd}
+ 9.4005e-06 0
+ 9.5995e-06 0
+ 9.6005e-06 {vdd}
+ 9.7995e-06 {vdd}
+ 9.8005e-06 0
+ 9.9995e-06 0
+ 1.00005e-05 {vdd}
+ 1.01995e-05 {vdd}
+ 1.02005e-05 0
+ 1.03995e-05 0
+ 1.04005e-05 {vdd}
+ 1.05995e-05 {vdd}
+ 1.06005e-05 0
+ 1.07995e-05 0
+ 1.08005e-05 {vdd}
+ 1.09995e-05 {vdd}
+ 1.10005e-05 0
+ 1.11995e-05 0
+ 1.12005e-05 {vdd}
+ 1.13995e-05 {vdd}
+ 1.14005e-05 0
+ 1.15995e-05 0
+ 1.16005e-05 {vdd}
+ 1.17995e-05 {vdd}
+ 1.18005e-05 0
+ 1.19995e-05 0
+ 1.20005e-05 {vdd}
+ 1.21995e-05 {vdd}
+ 1.22005e-05 0
+ 1.23995e-05 0
+ 1.24005e-05 {vdd}
+ 1.25995e-05 {vdd}
+ 1.26005e-05 0
+ 1.27995e-05 0
+ 1.28005e-05 {vdd}
+ 1.29995e-05 {vdd}
+ 1.30005e-05 0
+ 1.31995e-05 0
+ 1.32005e-05 {vdd}
+ 1.33995e-05 {vdd}
+ 1.34005e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ 1.37995e-05 {vdd}
+ 1.38005e-05 0
+ 1.39995e-05 0
+ 1.40005e-05 {vdd}
+ 1.41995e-05 {vdd}
+ 1.42005e-05 0
+ 1.43995e-05 0
+ 1.44005e-05 {vdd}
+ 1.45995e-05 {vdd}
+ 1.46005e-05 0
+ 1.47995e-05 0
+ 1.48005e-05 {vdd}
+ 1.49995e-05 {vdd}
+ 1.50005e-05 0
+ 1.51995e-05 0
+ 1.52005e-05 {vdd}
+ 1.53995e-05 {vdd}
+ 1.54005e-05 0
+ 1.55995e-05 0
+ 1.56005e-05 {vdd}
+ 1.57995e-05 {vdd}
+ 1.58005e-05 0
+ 1.59995e-05 0
+ 1.60005e-05 {vdd}
+ 1.61995e-05 {vdd}
+ 1.62005e-05 0
+ 1.63995e-05 0
+ 1.64005e-05 {vdd}
+ 1.65995e-05 {vdd}
+ 1.66005e-05 0
+ 1.67995e-05 0
+ 1.68005e-05 {vdd}
+ 1.69995e-05 {vdd}
+ 1.70005e-05 0
+ 1.71995e-05 0
+ 1.72005e-05 {vdd}
+ 1.73995e-05 {vdd}
+ 1.74005e-05 0
+ 1.75995e-05 0
+ 1.76005e-05 {vdd}
+ 1.77995e-05 {vdd}
+ 1.78005e-05 0
+ 1.79995e-05 0
+ 1.80005e-05 {vdd}
+ 1.81995e-05 {vdd}
+ 1.82005e-05 0
+ 1.83995e-05 0
+ 1.84005e-05 {vdd}
+ 1.85995e-05 {vdd}
+ 1.86005e-05 0
+ 1.87995e-05 0
+ 1.88005e-05 {vdd}
+ 1.89995e-05 {vdd}
+ 1.90005e-05 0
+ 1.91995e-05 0
+ 1.92005e-05 {vdd}
+ 1.93995e-05 {vdd}
+ 1.94005e-05 0
+ 1.95995e-05 0
+ 1.96005e-05 {vdd}
+ 1.97995e-05 {vdd}
+ 1.98005e-05 0
+ 1.99995e-05 0
+ 2.00005e-05 {vdd}
+ 2.01995e-05 {vdd}
+ 2.02005e-05 0
+ 2.03995e-05 0
+ 2.04005e-05 {vdd}
+ 2.05995e-05 {vdd}
+ 2.06005e-05 0
+ 2.07995e-05 0
+ 2.08005e-05 {vdd}
+ 2.09995e-05 {vdd}
+ 2.10005e-05 0
+ 2.11995e-05 0
+ 2.12005e-05 {vdd}
+ 2.13995e-05 {vdd}
+ 2.14005e-05 0
+ 2.15995e-05 0
+ 2.16005e-05 {vdd}
+ 2.17995e-05 {vdd}
+ 2.18005e-05 0
+ 2.19995e-05 0
+ 2.20005e-05 {vdd}
+ 2.21995e-05 {vdd}
+ 2.22005e-05 0
+ 2.23995e-05 0
+ 2.24005e-05 {vdd}
+ 2.25995e-05 {vdd}
+ 2.26005e-05 0
+ 2.27995e-05 0
+ )

vrst rst_drive 0 pwl(
+ 0 0
+ 2.495e-07 0
+ 2.505e-07 {vdd}
+ )

vload load_drive 0 pwl(
+ 0 0
+ 3.495e-07 0
+ 3.505e-07 {vdd}
+ )

vcode0 code0_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.5995e-06 {vdd}
+ 2.6005e-06 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 4.5995e-06 {vdd}
+ 4.6005e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 1.11995e-05 {vdd}
+ 1.12005e-05 0
+ )

vcode1 code1_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.5995e-06 {vdd}
+ 2.6005e-06 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 4.5995e-06 {vdd}
+ 4.6005e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 1.11995e-05 {vdd}
+ 1.12005e-05 0
+ )

vcode2 code2_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.5995e-06 {vdd}
+ 2.6005e-06 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 4.5995e-06 {vdd}
+ 4.6005e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 1.11995e-05 {vdd}
+ 1.12005e-05 0
+ )

vcode3 code3_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.5995e-06 {vdd}
+ 2.6005e-06 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 4.5995e-06 {vdd}
+ 4.6005e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 1.11995e-05 {vdd}
+ 1.12005e-05 0
+ )

vcode4 code4_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.5995e-06 {vdd}
+ 2.6005e-06 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 4.5995e-06 {vdd}
+ 4.6005e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 1.11995e-05 {vdd}
+ 1.12005e-05 0
+ )

vcode5 code5_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.5995e-06 {vdd}
+ 2.6005e-06 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 4.5995e-06 {vdd}
+ 4.6005e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 1.11995e-05 {vdd}
+ 1.12005e-05 0
+ )

vcode6 code6_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.5995e-06 {vdd}
+ 2.6005e-06 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 4.5995e-06 {vdd}
+ 4.6005e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 1.11995e-05 {vdd}
+ 1.12005e-05 0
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
+ 5.995e-07 {vdd}
+ 6.005e-07 0
+ 1.5995e-06 0
+ 1.6005e-06 {vdd}
+ 2.5995e-06 {vdd}
+ 2.6005e-06 0
+ 4.5995e-06 0
+ 4.6005e-06 {vdd}
+ 5.5995e-06 {vdd}
+ 5.6005e-06 0
+ 7.1995e-06 0
+ 7.2005e-06 {vdd}
+ 1.11995e-05 {vdd}
+ 1.12005e-05 0
+ 1.51995e-05 0
+ 1.52005e-05 {vdd}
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

.tran 0.5n 2.28e-05 uic
.save v(vout) v(xdut.s)
.meas tran v_p255 find v(vout) at=1.3926e-05
.meas tran v_m255 find v(vout) at=1.7926e-05
.meas tran v_p128 find v(vout) at=2.1926e-05
.meas tran v_m128 find v(vout) at=2.279e-05

.control
set wr_singlescale
run
wrdata vout.txt v(vout) v(xdut.s)
.endc

.end
