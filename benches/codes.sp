wincyc codes: 16 codes back to back at 10 MHz, held outputs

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
+ 6.4495e-06 {vdd}
+ 6.4505e-06 0
+ 6.4995e-06 0
+ 6.5005e-06 {vdd}
+ 6.5495e-06 {vdd}
+ 6.5505e-06 0
+ 6.5995e-06 0
+ 6.6005e-06 {vdd}
+ 6.6495e-06 {vdd}
+ 6.6505e-06 0
+ 6.6995e-06 0
+ 6.7005e-06 {vdd}
+ 6.7495e-06 {vdd}
+ 6.7505e-06 0
+ 6.7995e-06 0
+ 6.8005e-06 {vdd}
+ 6.8495e-06 {vdd}
+ 6.8505e-06 0
+ 6.8995e-06 0
+ 6.9005e-06 {vdd}
+ 6.9495e-06 {vdd}
+ 6.9505e-06 0
+ 6.9995e-06 0
+ 7.0005e-06 {vdd}
+ 7.0495e-06 {vdd}
+ 7.0505e-06 0
+ 7.0995e-06 0
+ 7.1005e-06 {vdd}
+ 7.1495e-06 {vdd}
+ 7.1505e-06 0
+ 7.1995e-06 0
+ 7.2005e-06 {vdd}
+ 7.2495e-06 {vdd}
+ 7.2505e-06 0
+ 7.2995e-06 0
+ 7.3005e-06 {vdd}
+ 7.3495e-06 {vdd}
+ 7.3505e-06 0
+ 7.3995e-06 0
+ 7.4005e-06 {vdd}
+ 7.4495e-06 {vdd}
+ 7.4505e-06 0
+ 7.4995e-06 0
+ 7.5005e-06 {vdd}
+ 7.5495e-06 {vdd}
+ 7.5505e-06 0
+ 7.5995e-06 0
+ 7.6005e-06 {vdd}
+ 7.6495e-06 {vdd}
+ 7.6505e-06 0
+ 7.6995e-06 0
+ 7.7005e-06 {vdd}
+ 7.7495e-06 {vdd}
+ 7.7505e-06 0
+ 7.7995e-06 0
+ 7.8005e-06 {vdd}
+ 7.8495e-06 {vdd}
+ 7.8505e-06 0
+ 7.8995e-06 0
+ 7.9005e-06 {vdd}
+ 7.9495e-06 {vdd}
+ 7.9505e-06 0
+ 7.9995e-06 0
+ 8.0005e-06 {vdd}
+ 8.0495e-06 {vdd}
+ 8.0505e-06 0
+ 8.0995e-06 0
+ 8.1005e-06 {vdd}
+ 8.1495e-06 {vdd}
+ 8.1505e-06 0
+ 8.1995e-06 0
+ 8.2005e-06 {vdd}
+ 8.2495e-06 {vdd}
+ 8.2505e-06 0
+ 8.2995e-06 0
+ 8.3005e-06 {vdd}
+ 8.3495e-06 {vdd}
+ 8.3505e-06 0
+ 8.3995e-06 0
+ 8.4005e-06 {vdd}
+ 8.4495e-06 {vdd}
+ 8.4505e-06 0
+ 8.4995e-06 0
+ 8.5005e-06 {vdd}
+ 8.5495e-06 {vdd}
+ 8.5505e-06 0
+ 8.5995e-06 0
+ 8.6005e-06 {vdd}
+ 8.6495e-06 {vdd}
+ 8.6505e-06 0
+ 8.6995e-06 0
+ 8.7005e-06 {vdd}
+ 8.7495e-06 {vdd}
+ 8.7505e-06 0
+ 8.7995e-06 0
+ 8.8005e-06 {vdd}
+ 8.8495e-06 {vdd}
+ 8.8505e-06 0
+ 8.8995e-06 0
+ 8.9005e-06 {vdd}
+ 8.9495e-06 {vdd}
+ 8.9505e-06 0
+ 8.9995e-06 0
+ 9.0005e-06 {vdd}
+ 9.0495e-06 {vdd}
+ 9.0505e-06 0
+ 9.0995e-06 0
+ 9.1005e-06 {vdd}
+ 9.1495e-06 {vdd}
+ 9.1505e-06 0
+ 9.1995e-06 0
+ 9.2005e-06 {vdd}
+ 9.2495e-06 {vdd}
+ 9.2505e-06 0
+ 9.2995e-06 0
+ 9.3005e-06 {vdd}
+ 9.3495e-06 {vdd}
+ 9.3505e-06 0
+ 9.3995e-06 0
+ 9.4005e-06 {vdd}
+ 9.4495e-06 {vdd}
+ 9.4505e-06 0
+ 9.4995e-06 0
+ 9.5005e-06 {vdd}
+ 9.5495e-06 {vdd}
+ 9.5505e-06 0
+ 9.5995e-06 0
+ 9.6005e-06 {vdd}
+ 9.6495e-06 {vdd}
+ 9.6505e-06 0
+ 9.6995e-06 0
+ 9.7005e-06 {vdd}
+ 9.7495e-06 {vdd}
+ 9.7505e-06 0
+ 9.7995e-06 0
+ 9.8005e-06 {vdd}
+ 9.8495e-06 {vdd}
+ 9.8505e-06 0
+ 9.8995e-06 0
+ 9.9005e-06 {vdd}
+ 9.9495e-06 {vdd}
+ 9.9505e-06 0
+ 9.9995e-06 0
+ 1.00005e-05 {vdd}
+ 1.00495e-05 {vdd}
+ 1.00505e-05 0
+ 1.00995e-05 0
+ 1.01005e-05 {vdd}
+ 1.01495e-05 {vdd}
+ 1.01505e-05 0
+ 1.01995e-05 0
+ 1.02005e-05 {vdd}
+ 1.02495e-05 {vdd}
+ 1.02505e-05 0
+ 1.02995e-05 0
+ 1.03005e-05 {vdd}
+ 1.03495e-05 {vdd}
+ 1.03505e-05 0
+ 1.03995e-05 0
+ 1.04005e-05 {vdd}
+ 1.04495e-05 {vdd}
+ 1.04505e-05 0
+ 1.04995e-05 0
+ 1.05005e-05 {vdd}
+ 1.05495e-05 {vdd}
+ 1.05505e-05 0
+ 1.05995e-05 0
+ 1.06005e-05 {vdd}
+ 1.06495e-05 {vdd}
+ 1.06505e-05 0
+ 1.06995e-05 0
+ 1.07005e-05 {vdd}
+ 1.07495e-05 {vdd}
+ 1.07505e-05 0
+ 1.07995e-05 0
+ 1.08005e-05 {vdd}
+ 1.08495e-05 {vdd}
+ 1.08505e-05 0
+ 1.08995e-05 0
+ 1.09005e-05 {vdd}
+ 1.09495e-05 {vdd}
+ 1.09505e-05 0
+ 1.09995e-05 0
+ 1.10005e-05 {vdd}
+ 1.10495e-05 {vdd}
+ 1.10505e-05 0
+ 1.10995e-05 0
+ 1.11005e-05 {vdd}
+ 1.11495e-05 {vdd}
+ 1.11505e-05 0
+ 1.11995e-05 0
+ 1.12005e-05 {vdd}
+ 1.12495e-05 {vdd}
+ 1.12505e-05 0
+ 1.12995e-05 0
+ 1.13005e-05 {vdd}
+ 1.13495e-05 {vdd}
+ 1.13505e-05 0
+ 1.13995e-05 0
+ 1.14005e-05 {vdd}
+ 1.14495e-05 {vdd}
+ 1.14505e-05 0
+ 1.14995e-05 0
+ 1.15005e-05 {vdd}
+ 1.15495e-05 {vdd}
+ 1.15505e-05 0
+ 1.15995e-05 0
+ 1.16005e-05 {vdd}
+ 1.16495e-05 {vdd}
+ 1.16505e-05 0
+ 1.16995e-05 0
+ 1.17005e-05 {vdd}
+ 1.17495e-05 {vdd}
+ 1.17505e-05 0
+ 1.17995e-05 0
+ 1.18005e-05 {vdd}
+ 1.18495e-05 {vdd}
+ 1.18505e-05 0
+ 1.18995e-05 0
+ 1.19005e-05 {vdd}
+ 1.19495e-05 {vdd}
+ 1.19505e-05 0
+ 1.19995e-05 0
+ 1.20005e-05 {vdd}
+ 1.20495e-05 {vdd}
+ 1.20505e-05 0
+ 1.20995e-05 0
+ 1.21005e-05 {vdd}
+ 1.21495e-05 {vdd}
+ 1.21505e-05 0
+ 1.21995e-05 0
+ 1.22005e-05 {vdd}
+ 1.22495e-05 {vdd}
+ 1.22505e-05 0
+ 1.22995e-05 0
+ 1.23005e-05 {vdd}
+ 1.23495e-05 {vdd}
+ 1.23505e-05 0
+ 1.23995e-05 0
+ 1.24005e-05 {vdd}
+ 1.24495e-05 {vdd}
+ 1.24505e-05 0
+ 1.24995e-05 0
+ 1.25005e-05 {vdd}
+ 1.25495e-05 {vdd}
+ 1.25505e-05 0
+ 1.25995e-05 0
+ 1.26005e-05 {vdd}
+ 1.26495e-05 {vdd}
+ 1.26505e-05 0
+ 1.26995e-05 0
+ 1.27005e-05 {vdd}
+ 1.27495e-05 {vdd}
+ 1.27505e-05 0
+ 1.27995e-05 0
+ 1.28005e-05 {vdd}
+ 1.28495e-05 {vdd}
+ 1.28505e-05 0
+ 1.28995e-05 0
+ 1.29005e-05 {vdd}
+ 1.29495e-05 {vdd}
+ 1.29505e-05 0
+ 1.29995e-05 0
+ 1.30005e-05 {vdd}
+ 1.30495e-05 {vdd}
+ 1.30505e-05 0
+ 1.30995e-05 0
+ 1.31005e-05 {vdd}
+ 1.31495e-05 {vdd}
+ 1.31505e-05 0
+ 1.31995e-05 0
+ 1.32005e-05 {vdd}
+ 1.32495e-05 {vdd}
+ 1.32505e-05 0
+ 1.32995e-05 0
+ 1.33005e-05 {vdd}
+ 1.33495e-05 {vdd}
+ 1.33505e-05 0
+ 1.33995e-05 0
+ 1.34005e-05 {vdd}
+ 1.34495e-05 {vdd}
+ 1.34505e-05 0
+ 1.34995e-05 0
+ 1.35005e-05 {vdd}
+ 1.35495e-05 {vdd}
+ 1.35505e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ 1.36495e-05 {vdd}
+ 1.36505e-05 0
+ 1.36995e-05 0
+ 1.37005e-05 {vdd}
+ 1.37495e-05 {vdd}
+ 1.37505e-05 0
+ 1.37995e-05 0
+ 1.38005e-05 {vdd}
+ 1.38495e-05 {vdd}
+ 1.38505e-05 0
+ 1.38995e-05 0
+ 1.39005e-05 {vdd}
+ 1.39495e-05 {vdd}
+ 1.39505e-05 0
+ 1.39995e-05 0
+ 1.40005e-05 {vdd}
+ 1.40495e-05 {vdd}
+ 1.40505e-05 0
+ 1.40995e-05 0
+ 1.41005e-05 {vdd}
+ 1.41495e-05 {vdd}
+ 1.41505e-05 0
+ 1.41995e-05 0
+ 1.42005e-05 {vdd}
+ 1.42495e-05 {vdd}
+ 1.42505e-05 0
+ 1.42995e-05 0
+ 1.43005e-05 {vdd}
+ 1.43495e-05 {vdd}
+ 1.43505e-05 0
+ 1.43995e-05 0
+ 1.44005e-05 {vdd}
+ 1.44495e-05 {vdd}
+ 1.44505e-05 0
+ 1.44995e-05 0
+ 1.45005e-05 {vdd}
+ 1.45495e-05 {vdd}
+ 1.45505e-05 0
+ 1.45995e-05 0
+ 1.46005e-05 {vdd}
+ 1.46495e-05 {vdd}
+ 1.46505e-05 0
+ 1.46995e-05 0
+ 1.47005e-05 {vdd}
+ 1.47495e-05 {vdd}
+ 1.47505e-05 0
+ 1.47995e-05 0
+ 1.48005e-05 {vdd}
+ 1.48495e-05 {vdd}
+ 1.48505e-05 0
+ 1.48995e-05 0
+ 1.49005e-05 {vdd}
+ 1.49495e-05 {vdd}
+ 1.49505e-05 0
+ 1.49995e-05 0
+ 1.50005e-05 {vdd}
+ 1.50495e-05 {vdd}
+ 1.50505e-05 0
+ 1.50995e-05 0
+ 1.51005e-05 {vdd}
+ 1.51495e-05 {vdd}
+ 1.51505e-05 0
+ 1.51995e-05 0
+ 1.52005e-05 {vdd}
+ 1.52495e-05 {vdd}
+ 1.52505e-05 0
+ 1.52995e-05 0
+ 1.53005e-05 {vdd}
+ 1.53495e-05 {vdd}
+ 1.53505e-05 0
+ 1.53995e-05 0
+ 1.54005e-05 {vdd}
+ 1.54495e-05 {vdd}
+ 1.54505e-05 0
+ 1.54995e-05 0
+ 1.55005e-05 {vdd}
+ 1.55495e-05 {vdd}
+ 1.55505e-05 0
+ 1.55995e-05 0
+ 1.56005e-05 {vdd}
+ 1.56495e-05 {vdd}
+ 1.56505e-05 0
+ 1.56995e-05 0
+ 1.57005e-05 {vdd}
+ 1.57495e-05 {vdd}
+ 1.57505e-05 0
+ 1.57995e-05 0
+ 1.58005e-05 {vdd}
+ 1.58495e-05 {vdd}
+ 1.58505e-05 0
+ 1.58995e-05 0
+ 1.59005e-05 {vdd}
+ 1.59495e-05 {vdd}
+ 1.59505e-05 0
+ 1.59995e-05 0
+ 1.60005e-05 {vdd}
+ 1.60495e-05 {vdd}
+ 1.60505e-05 0
+ 1.60995e-05 0
+ 1.61005e-05 {vdd}
+ 1.61495e-05 {vdd}
+ 1.61505e-05 0
+ 1.61995e-05 0
+ 1.62005e-05 {vdd}
+ 1.62495e-05 {vdd}
+ 1.62505e-05 0
+ 1.62995e-05 0
+ 1.63005e-05 {vdd}
+ 1.63495e-05 {vdd}
+ 1.63505e-05 0
+ 1.63995e-05 0
+ 1.64005e-05 {vdd}
+ 1.64495e-05 {vdd}
+ 1.64505e-05 0
+ 1.64995e-05 0
+ 1.65005e-05 {vdd}
+ 1.65495e-05 {vdd}
+ 1.65505e-05 0
+ 1.65995e-05 0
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
+ 1.5995e-06 0
+ 1.6005e-06 {vdd}
+ 3.5995e-06 {vdd}
+ 3.6005e-06 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 7.5995e-06 {vdd}
+ 7.6005e-06 0
+ 9.5995e-06 0
+ 9.6005e-06 {vdd}
+ 1.15995e-05 {vdd}
+ 1.16005e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ )

vcode1 code1_drive 0 pwl(
+ 0 0
+ 3.5995e-06 0
+ 3.6005e-06 {vdd}
+ 7.5995e-06 {vdd}
+ 7.6005e-06 0
+ 9.5995e-06 0
+ 9.6005e-06 {vdd}
+ 1.15995e-05 {vdd}
+ 1.16005e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ )

vcode2 code2_drive 0 pwl(
+ 0 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 7.5995e-06 {vdd}
+ 7.6005e-06 0
+ 9.5995e-06 0
+ 9.6005e-06 {vdd}
+ 1.15995e-05 {vdd}
+ 1.16005e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ )

vcode3 code3_drive 0 pwl(
+ 0 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 7.5995e-06 {vdd}
+ 7.6005e-06 0
+ 9.5995e-06 0
+ 9.6005e-06 {vdd}
+ 1.15995e-05 {vdd}
+ 1.16005e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ )

vcode4 code4_drive 0 pwl(
+ 0 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 7.5995e-06 {vdd}
+ 7.6005e-06 0
+ 9.5995e-06 0
+ 9.6005e-06 {vdd}
+ 1.15995e-05 {vdd}
+ 1.16005e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ )

vcode5 code5_drive 0 pwl(
+ 0 0
+ 5.5995e-06 0
+ 5.6005e-06 {vdd}
+ 7.5995e-06 {vdd}
+ 7.6005e-06 0
+ 9.5995e-06 0
+ 9.6005e-06 {vdd}
+ 1.15995e-05 {vdd}
+ 1.16005e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ )

vcode6 code6_drive 0 pwl(
+ 0 0
+ 7.5995e-06 0
+ 7.6005e-06 {vdd}
+ 1.15995e-05 {vdd}
+ 1.16005e-05 0
+ 1.35995e-05 0
+ 1.36005e-05 {vdd}
+ )

vcode7 code7_drive 0 pwl(
+ 0 0
+ 1.15995e-05 0
+ 1.16005e-05 {vdd}
+ )

vcode8 code8_drive 0 pwl(
+ 0 0
+ 5.995e-07 0
+ 6.005e-07 {vdd}
+ 1.5995e-06 {vdd}
+ 1.6005e-06 0
+ 2.5995e-06 0
+ 2.6005e-06 {vdd}
+ 3.5995e-06 {vdd}
+ 3.6005e-06 0
+ 4.5995e-06 0
+ 4.6005e-06 {vdd}
+ 5.5995e-06 {vdd}
+ 5.6005e-06 0
+ 6.5995e-06 0
+ 6.6005e-06 {vdd}
+ 7.5995e-06 {vdd}
+ 7.6005e-06 0
+ 8.5995e-06 0
+ 8.6005e-06 {vdd}
+ 9.5995e-06 {vdd}
+ 9.6005e-06 0
+ 1.05995e-05 0
+ 1.06005e-05 {vdd}
+ 1.15995e-05 {vdd}
+ 1.16005e-05 0
+ 1.25995e-05 0
+ 1.26005e-05 {vdd}
+ 1.35995e-05 {vdd}
+ 1.36005e-05 0
+ 1.45995e-05 0
+ 1.46005e-05 {vdd}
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

.tran 0.5n 1.66e-05 uic
.save v(vout)
.meas tran v_p0 find v(vout) at=2.28004e-06
.meas tran v_m0 find v(vout) at=3.28004e-06
.meas tran v_p1 find v(vout) at=4.28004e-06
.meas tran v_m1 find v(vout) at=5.28004e-06
.meas tran v_p2 find v(vout) at=6.28004e-06
.meas tran v_m2 find v(vout) at=7.28004e-06
.meas tran v_p63 find v(vout) at=8.28004e-06
.meas tran v_m63 find v(vout) at=9.28004e-06
.meas tran v_p64 find v(vout) at=1.028e-05
.meas tran v_m64 find v(vout) at=1.128e-05
.meas tran v_p127 find v(vout) at=1.228e-05
.meas tran v_m127 find v(vout) at=1.328e-05
.meas tran v_p128 find v(vout) at=1.428e-05
.meas tran v_m128 find v(vout) at=1.528e-05
.meas tran v_p255 find v(vout) at=1.628e-05
.meas tran v_m255 find v(vout) at=1.6594e-05

.end
