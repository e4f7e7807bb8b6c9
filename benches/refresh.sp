wincyc refresh: a load of -255 and later one of +0, each refreshed by the sequencer with load low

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

* -255 loaded at 0.5 us and refreshed every 1 us from 1.5 us, +0 loaded at 5.5 us in place of the
* fifth refresh and refreshed from 6.5 us. The code pins move to +0 at 1.025 us, so a refresh that
* took them rather than the stored code would show.
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pwl(0 0 474.5n 0 475.5n {vdd} 524.5n {vdd} 525.5n 0 5474.5n 0 5475.5n {vdd} 5524.5n {vdd} 5525.5n 0)
vcode code_drive 0 pwl(0 {vdd} 1024.5n {vdd} 1025.5n 0)

* logic inputs through 100 ohm, code[8:0] from one source
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 code_drive code0 100
rcode1 code_drive code1 100
rcode2 code_drive code2 100
rcode3 code_drive code3 100
rcode4 code_drive code4 100
rcode5 code_drive code5 100
rcode6 code_drive code6 100
rcode7 code_drive code7 100
rcode8 code_drive code8 100

.save v(vout) v(xdut.ph) v(xdut.phw) v(xdut.o) v(vdd)
.control
set wr_singlescale
tran 0.5n 10.53u uic
wrdata vout.txt v(vout) v(xdut.ph) v(xdut.phw) v(xdut.o) v(vdd)
rusage time
.endc

.end
