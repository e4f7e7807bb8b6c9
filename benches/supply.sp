wincyc supply: mean supply current over whole conversions, fed through a supply impedance

.include ../design/wincyc.spice

* supply ramped from zero through a bond wire and the supply grid (1 nH, 2 ohm) to the pin,
* with 20 pF of decoupling there; references through 200 ohm with 20 pF at the pin
vsupply vdd_source 0 pwl(0 0 50n {vdd})
lbond vdd_source vdd_wire 1n
rgrid vdd_wire vdd 2
cdecouple vdd 0 20p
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

* +255 -128 +64 -255 loaded every 1 us from 0.5 us
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pulse(0 {vdd} 474.5n 1n 1n 49n 1u 4)
vcode_low code_low_drive 0 pwl(0 {vdd} 1024.5n {vdd} 1025.5n 0 3024.5n 0 3025.5n {vdd})
vcode6 code6_drive 0 pwl(0 {vdd} 1024.5n {vdd} 1025.5n 0 2024.5n 0 2025.5n {vdd})
vcode7 code7_drive 0 pwl(0 {vdd} 2024.5n {vdd} 2025.5n 0 3024.5n 0 3025.5n {vdd})
vcode8 code8_drive 0 pwl(0 0 1024.5n 0 1025.5n {vdd} 2024.5n {vdd} 2025.5n 0 3024.5n 0 3025.5n {vdd})

* logic inputs through 100 ohm, code[5:0] from one source
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 code_low_drive code0 100
rcode1 code_low_drive code1 100
rcode2 code_low_drive code2 100
rcode3 code_low_drive code3 100
rcode4 code_low_drive code4 100
rcode5 code_low_drive code5 100
rcode6 code6_drive code6 100
rcode7 code7_drive code7 100
rcode8 code8_drive code8 100

* the three conversions after the first, from load edge to load edge
.tran 0.5n 4.51u uic
.save i(vsupply) v(vdd) v(vout)
.meas tran supply_mean avg i(vsupply) from=1.5u to=4.5u
.meas tran idd_ua param='-supply_mean*1e6'
* the logic's current through the impedance, and the held outputs that it may move
.meas tran vdd_low min v(vdd) from=1.5u to=4.5u
.meas tran vdd_high max v(vdd) from=1.5u to=4.5u
.meas tran vdd_ripple_mv param='(vdd_high-vdd_low)*1e3'
.meas tran v_m128 find v(vout) at=3.38u
.meas tran v_p64 find v(vout) at=4.38u

.end
