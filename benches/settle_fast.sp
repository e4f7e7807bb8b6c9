wincyc settle_fast: full-scale and half-scale steps at 20 MHz, references at 10 MHz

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

* steps -255 +255 -255 +128 +255 -128 loaded every 0.5 us from 0.5 us, -128 loaded again at 3.5 us
* so that the last step's hold interval is a 20 MHz one, then references +255 -255 +128 -128
* every 1 us from 4.0 us
vclk_fast clk_fast 0 pulse(0 {vdd} 99.5n 1n 1n 24n 50n 78)
vclk_slow clk_drive clk_fast pulse(0 {vdd} 3999.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 137n 0 138n {vdd})
vload_fast load_fast 0 pulse(0 {vdd} 487n 1n 1n 24n 500n 8)
vload_slow load_drive load_fast pulse(0 {vdd} 4987n 1n 1n 24n 1u 3)
vcode_low code_low_drive 0 pwl(0 {vdd} 1762n {vdd} 1763n 0 2262n 0 2263n {vdd} 2762n {vdd} 2763n 0 3762n 0 3763n {vdd} 5524.5n {vdd} 5525.5n 0)
vcode7 code7_drive 0 {vdd}
vcode8 code8_drive 0 pwl(0 {vdd} 762n {vdd} 763n 0 1262n 0 1263n {vdd} 1762n {vdd} 1763n 0 2762n 0 2763n {vdd} 3762n {vdd} 3763n 0 4524.5n 0 4525.5n {vdd} 5524.5n {vdd} 5525.5n 0 6524.5n 0 6525.5n {vdd})

* logic inputs through 100 ohm, code[6:0] from one source
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 code_low_drive code0 100
rcode1 code_low_drive code1 100
rcode2 code_low_drive code2 100
rcode3 code_low_drive code3 100
rcode4 code_low_drive code4 100
rcode5 code_low_drive code5 100
rcode6 code_low_drive code6 100
rcode7 code7_drive code7 100
rcode8 code8_drive code8 100

.save v(vout) v(xdut.ph) v(xdut.phw) v(xdut.s) v(vdd)
.control
set wr_singlescale
tran 0.5n 8.12u uic
wrdata vout.txt v(vout) v(xdut.ph) v(xdut.phw) v(xdut.s) v(vdd)
rusage time
.endc

.end
