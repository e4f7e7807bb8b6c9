wincyc settle: full-scale and half-scale steps at 10 MHz, references at 2.5 MHz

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
+ 6.4995e-06 {vdd}
+ 6.5005e-06 0
+ 6.6995e-06 0
+ 6.7005e-06 {vdd}
+ 6.8995e-06 {vdd}
+ 6.9005e-06 0
+ 7.0995e-06 0
+ 7.1005e-06 {vdd}
+ 7.2995e-06 {vdd}
+ 7.3005e-06 0
+ 7.4995e-06 0
+ 7.5005e-06 {vdd}
+ 7.6995e-06 {vdd}
+ 7.7005e-06 0
+ 7.8995e-06 0
+ 7.9005e-06 {vdd}
+ 8.0995e-06 {vdd}
+ 8.1005e-06 0
+ 8.2995e-06 0
+ 8.3005e-06 {vdd}
+ 8.4995e-06 {vdd}
+ 8.5005e-06 0
+ 8.6995e-06 0
+ 8.7005e-06 {vdd}
+ 8.8995e-06 {vdd}
+ 8.9005e-06 0
+ 9.0995e-06 0
+ 9.1005e-06 {vdd}
+ 9.2995e-06 {vdd}
+ 9.3005e-06 0
+ 9.4995e-06 0
+ 9.5005e-06 {vdd}
+ 9.6995e-06 {vdd}
+ 9.7005e-06 0
+ 9.8995e-06 0
+ 9.9005e-06 {vdd}
+ 1.00995e-05 {vdd}
+ 1.01005e-05 0
+ 1.02995e-05 0
+ 1.03005e-05 {vdd}
+ 1.04995e-05 {vdd}
+ 1.05005e-05 0
+ 1.06995e-05 0
+ 1.07005e-05 {vdd}
+ 1.08995e-05 {vdd}
+ 1.09005e-05 0
+ 1.10995e-05 0
+ 1.11005e-05 {vdd}
+ 1.12995e-05 {vdd}
+ 1.13005e-05 0
+ 1.14995e-05 0
+ 1.15005e-05 {vdd}
+ 1.16995e-05 {vdd}
+ 1.17005e-05 0
+ 1.18995e-05 0
+ 1.19005e-05 {vdd}
+ 1.20995e-05 {vdd}
+ 1.21005e-05 0
+ 1.22995e-05 0
+ 1.23005e-05 {vdd}
+ 1.24995e-05 {vdd}
+ 1.25005e-05 0
+ 1.26995e-05 0
+ 1.27005e-05 {vdd}
+ 1.28995e-05 {vdd}
+ 1.29005e-05 0
+ 1.30995e-05 0
+ 1.31005e-05 {vdd}
+ 1.32995e-05 {vdd}
+ 1.33005e-05 0
+ 1.34995e-05 0
+ 1.35005e-05 {vdd}
+ 1.36995e-05 {vdd}
+ 1.37005e-05 0
+ 1.38995e-05 0
+ 1.39005e-05 {vdd}
+ 1.40995e-05 {vdd}
+ 1.41005e-05 0
+ 1.42995e-05 0
+ 1.43005e-05 {vdd}
+ 1.44995e-05 {vdd}
+ 1.45005e-05 0
+ 1.46995e-05 0
+ 1.47005e-05 {vdd}
+ 1.48995e-05 {vdd}
+ 1.49005e-05 0
+ 1.50995e-05 0
+ 1.51005e-05 {vdd}
+ 1.52995e-05 {vdd}
+ 1.53005e-05 0
+ 1.54995e-05 0
+ 1.55005e-05 {vdd}
+ 1.56995e-05 {vdd}
+ 1.57005e-05 0
+ 1.58995e-05 0
+ 1.59005e-05 {vdd}
+ 1.60995e-05 {vdd}
+ 1.61005e-05 0
+ 1.62995e-05 0
+ 1.63005e-05 {vdd}
+ 1.64995e-05 {vdd}
+ 1.65005e-05 0
+ 1.66995e-05 0
+ 1.67005e-05 {vdd}
+ 1.68995e-05 {vdd}
+ 1.69005e-05 0
+ 1.70995e-05 0
+ 1.71005e-05 {vdd}
+ 1.72995e-05 {vdd}
+ 1.73005e-05 0
+ 1.74995e-05 0
+ 1.75005e-05 {vdd}
+ 1.76995e-05 {vdd}
+ 1.77005e-05 0
+ 1.78995e-05 0
+ 1.79005e-05 {vdd}
+ 1.80995e-05 {vdd}
+ 1.81005e-05 0
+ 1.82995e-05 0
+ 1.83005e-05 {vdd}
+ 1.84995e-05 {vdd}
+ 1.85005e-05 0
+ 1.86995e-05 0
+ 1.87005e-05 {vdd}
+ 1.88995e-05 {vdd}
+ 1.89005e-05 0
+ 1.90995e-05 0
+ 1.91005e-05 {vdd}
+ 1.92995e-05 {vdd}
+ 1.93005e-05 0
+ 1.94995e-05 0
+ 1.95005e-05 {vdd}
+ 1.96995e-05 {vdd}
+ 1.97005e-05 0
+ 1.98995e-05 0
+ 1.99005e-05 {vdd}
+ 2.00995e-05 {vdd}
+ 2.01005e-05 0
+ 2.02995e-05 0
+ 2.03005e-05 {vdd}
+ 2.04995e-05 {vdd}
+ 2.05005e-05 0
+ 2.06995e-05 0
+ 2.07005e-05 {vdd}
+ 2.08995e-05 {vdd}
+ 2.09005e-05 0
+ 2.10995e-05 0
+ 2.11005e-05 {vdd}
+ 2.12995e-05 {vdd}
+ 2.13005e-05 0
+ 2.14995e-05 0
+ 2.15005e-05 {vdd}
+ 2.16995e-05 {vdd}
+ 2.17005e-05 0
+ 2.18995e-05 0
+ 2.19005e-05 {vdd}
+ 2.20995e-05 {vdd}
+ 2.21005e-05 0
+ 2.22995e-05 0
+ 2.23005e-05 {vdd}
+ 2.24995e-05 {vdd}
+ 2.25005e-05 0
+ 2.26995e-05 0
+ 2.27005e-05 {vdd}
+ 2.28995e-05 {vdd}
+ 2.29005e-05 0
+ 2.30995e-05 0
+ 2.31005e-05 {vdd}
+ 2.32995e-05 {vdd}
+ 2.33005e-05 0
+ 2.34995e-05 0
+ 2.35005e-05 {vdd}
+ 2.36995e-05 {vdd}
+ 2.37005e-05 0
+ 2.38995e-05 0
+ 2.39005e-05 {vdd}
+ 2.40995e-05 {vdd}
+ 2.41005e-05 0
+ 2.42995e-05 0
+ 2.43005e-05 {vdd}
+ 2.44995e-05 {vdd}
+ 2.45005e-05 0
+ 2.46995e-05 0
+ 2.47005e-05 {vdd}
+ 2.48995e-05 {vdd}
+ 2.49005e-05 0
+ 2.50995e-05 0
+ 2.51005e-05 {vdd}
+ 2.52995e-05 {vdd}
+ 2.53005e-05 0
+ 2.54995e-05 0
+ 2.55005e-05 {vdd}
+ 2.56995e-05 {vdd}
+ )

vrst rst_drive 0 pwl(
+ 0 0
+ 1.495e-07 0
+ 1.505e-07 {vdd}
+ )

vload load_drive 0 pwl(
+ 0 0
+ 2.495e-07 0
+ 2.505e-07 {vdd}
+ )

vcode0 code0_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.4995e-06 {vdd}
+ 2.5005e-06 0
+ 3.4995e-06 0
+ 3.5005e-06 {vdd}
+ 4.4995e-06 {vdd}
+ 4.5005e-06 0
+ 5.4995e-06 0
+ 5.5005e-06 {vdd}
+ 1.10995e-05 {vdd}
+ 1.11005e-05 0
+ )

vcode1 code1_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.4995e-06 {vdd}
+ 2.5005e-06 0
+ 3.4995e-06 0
+ 3.5005e-06 {vdd}
+ 4.4995e-06 {vdd}
+ 4.5005e-06 0
+ 5.4995e-06 0
+ 5.5005e-06 {vdd}
+ 1.10995e-05 {vdd}
+ 1.11005e-05 0
+ )

vcode2 code2_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.4995e-06 {vdd}
+ 2.5005e-06 0
+ 3.4995e-06 0
+ 3.5005e-06 {vdd}
+ 4.4995e-06 {vdd}
+ 4.5005e-06 0
+ 5.4995e-06 0
+ 5.5005e-06 {vdd}
+ 1.10995e-05 {vdd}
+ 1.11005e-05 0
+ )

vcode3 code3_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.4995e-06 {vdd}
+ 2.5005e-06 0
+ 3.4995e-06 0
+ 3.5005e-06 {vdd}
+ 4.4995e-06 {vdd}
+ 4.5005e-06 0
+ 5.4995e-06 0
+ 5.5005e-06 {vdd}
+ 1.10995e-05 {vdd}
+ 1.11005e-05 0
+ )

vcode4 code4_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.4995e-06 {vdd}
+ 2.5005e-06 0
+ 3.4995e-06 0
+ 3.5005e-06 {vdd}
+ 4.4995e-06 {vdd}
+ 4.5005e-06 0
+ 5.4995e-06 0
+ 5.5005e-06 {vdd}
+ 1.10995e-05 {vdd}
+ 1.11005e-05 0
+ )

vcode5 code5_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.4995e-06 {vdd}
+ 2.5005e-06 0
+ 3.4995e-06 0
+ 3.5005e-06 {vdd}
+ 4.4995e-06 {vdd}
+ 4.5005e-06 0
+ 5.4995e-06 0
+ 5.5005e-06 {vdd}
+ 1.10995e-05 {vdd}
+ 1.11005e-05 0
+ )

vcode6 code6_drive 0 pwl(
+ 0 0
+ 1.95e-08 0
+ 2.05e-08 {vdd}
+ 2.4995e-06 {vdd}
+ 2.5005e-06 0
+ 3.4995e-06 0
+ 3.5005e-06 {vdd}
+ 4.4995e-06 {vdd}
+ 4.5005e-06 0
+ 5.4995e-06 0
+ 5.5005e-06 {vdd}
+ 1.10995e-05 {vdd}
+ 1.11005e-05 0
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
+ 4.995e-07 {vdd}
+ 5.005e-07 0
+ 1.4995e-06 0
+ 1.5005e-06 {vdd}
+ 2.4995e-06 {vdd}
+ 2.5005e-06 0
+ 4.4995e-06 0
+ 4.5005e-06 {vdd}
+ 5.4995e-06 {vdd}
+ 5.5005e-06 0
+ 7.0995e-06 0
+ 7.1005e-06 {vdd}
+ 1.10995e-05 {vdd}
+ 1.11005e-05 0
+ 1.50995e-05 0
+ 1.51005e-05 {vdd}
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

.tran 0.5n 2.57e-05
.save v(vout) v(xdut.s)
.meas tran v_p255 find v(vout) at=1.3826e-05
.meas tran v_m255 find v(vout) at=1.7826e-05
.meas tran v_p128 find v(vout) at=2.1826e-05
.meas tran v_m128 find v(vout) at=2.563e-05

.control
set wr_singlescale
run
wrdata vout.txt v(vout) v(xdut.s)
.endc

.end
