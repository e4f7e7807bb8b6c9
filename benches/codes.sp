wincyc codes: 16 codes back to back at 10 MHz, held outputs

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

* +0 -0 +1 -1 +2 -2 +63 -63 +64 -64 +127 -127 +128 -128 +255 -255, loaded at 0.5 us and every 1 us after
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pulse(0 {vdd} 474.5n 1n 1n 49n 1u 16)
vcode0 code0_drive 0 pwl(0 0 2024.5n 0 2025.5n {vdd} 4024.5n {vdd} 4025.5n 0 6024.5n 0 6025.5n {vdd} 8024.5n {vdd} 8025.5n 0 10024.5n 0 10025.5n {vdd} 12024.5n {vdd} 12025.5n 0 14024.5n 0 14025.5n {vdd})
vcode1 code1_drive 0 pwl(0 0 4024.5n 0 4025.5n {vdd} 8024.5n {vdd} 8025.5n 0 10024.5n 0 10025.5n {vdd} 12024.5n {vdd} 12025.5n 0 14024.5n 0 14025.5n {vdd})
vcode2 code2_drive 0 pwl(0 0 6024.5n 0 6025.5n {vdd} 8024.5n {vdd} 8025.5n 0 10024.5n 0 10025.5n {vdd} 12024.5n {vdd} 12025.5n 0 14024.5n 0 14025.5n {vdd})
vcode6 code6_drive 0 pwl(0 0 8024.5n 0 8025.5n {vdd} 12024.5n {vdd} 12025.5n 0 14024.5n 0 14025.5n {vdd})
vcode7 code7_drive 0 pwl(0 0 12024.5n 0 12025.5n {vdd})
vcode8 code8_drive 0 pwl(0 0 1024.5n 0 1025.5n {vdd} 2024.5n {vdd} 2025.5n 0 3024.5n 0 3025.5n {vdd} 4024.5n {vdd} 4025.5n 0 5024.5n 0 5025.5n {vdd} 6024.5n {vdd} 6025.5n 0 7024.5n 0 7025.5n {vdd} 8024.5n {vdd} 8025.5n 0 9024.5n 0 9025.5n {vdd} 10024.5n {vdd} 10025.5n 0 11024.5n 0 11025.5n {vdd} 12024.5n {vdd} 12025.5n 0 13024.5n 0 13025.5n {vdd} 14024.5n {vdd} 14025.5n 0 15024.5n 0 15025.5n {vdd})

* logic inputs through 100 ohm, code[5:2] from one source
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code2_drive code3 100
rcode4 code2_drive code4 100
rcode5 code2_drive code5 100
rcode6 code6_drive code6 100
rcode7 code7_drive code7 100
rcode8 code8_drive code8 100

* each held output read 20 ns before the next hold gate closes
.tran 0.5n 17.4u uic
.save v(vout)
.meas tran v_p0 find v(vout) at=2.38u
.meas tran v_m0 find v(vout) at=3.38u
.meas tran v_p1 find v(vout) at=4.38u
.meas tran v_m1 find v(vout) at=5.38u
.meas tran v_p2 find v(vout) at=6.38u
.meas tran v_m2 find v(vout) at=7.38u
.meas tran v_p63 find v(vout) at=8.38u
.meas tran v_m63 find v(vout) at=9.38u
.meas tran v_p64 find v(vout) at=10.38u
.meas tran v_m64 find v(vout) at=11.38u
.meas tran v_p127 find v(vout) at=12.38u
.meas tran v_m127 find v(vout) at=13.38u
.meas tran v_p128 find v(vout) at=14.38u
.meas tran v_m128 find v(vout) at=15.38u
.meas tran v_p255 find v(vout) at=16.38u
.meas tran v_m255 find v(vout) at=17.38u

.end
