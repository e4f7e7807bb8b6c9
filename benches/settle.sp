wincyc settle: full-scale steps held through four refreshes, steps into the mid range, and each code after itself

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

* one slot every 1 us from 0.5 us, R for a slot with load low: -255 +255 R R R R -255 R R R R +0 R R R R
* +0 +255 +255 -128 -128 +255 +0 -255 -255 +128 +128 -255 +31 +31 +255 +31, then the sequencer refreshes +31
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pwl(0 0 474.5n 0 475.5n {vdd} 524.5n {vdd} 525.5n 0 1474.5n 0 1475.5n {vdd} 1524.5n {vdd} 1525.5n 0
+ 6474.5n 0 6475.5n {vdd} 6524.5n {vdd} 6525.5n 0 11474.5n 0 11475.5n {vdd} 11524.5n {vdd} 11525.5n 0
+ 16474.5n 0 16475.5n {vdd} 16524.5n {vdd} 16525.5n 0 17474.5n 0 17475.5n {vdd} 17524.5n {vdd} 17525.5n 0
+ 18474.5n 0 18475.5n {vdd} 18524.5n {vdd} 18525.5n 0 19474.5n 0 19475.5n {vdd} 19524.5n {vdd} 19525.5n 0
+ 20474.5n 0 20475.5n {vdd} 20524.5n {vdd} 20525.5n 0 21474.5n 0 21475.5n {vdd} 21524.5n {vdd} 21525.5n 0
+ 22474.5n 0 22475.5n {vdd} 22524.5n {vdd} 22525.5n 0 23474.5n 0 23475.5n {vdd} 23524.5n {vdd} 23525.5n 0
+ 24474.5n 0 24475.5n {vdd} 24524.5n {vdd} 24525.5n 0 25474.5n 0 25475.5n {vdd} 25524.5n {vdd} 25525.5n 0
+ 26474.5n 0 26475.5n {vdd} 26524.5n {vdd} 26525.5n 0 27474.5n 0 27475.5n {vdd} 27524.5n {vdd} 27525.5n 0
+ 28474.5n 0 28475.5n {vdd} 28524.5n {vdd} 28525.5n 0 29474.5n 0 29475.5n {vdd} 29524.5n {vdd} 29525.5n 0
+ 30474.5n 0 30475.5n {vdd} 30524.5n {vdd} 30525.5n 0 31474.5n 0 31475.5n {vdd} 31524.5n {vdd} 31525.5n 0)
vcode_low code_low_drive 0 pwl(0 {vdd} 7024.5n {vdd} 7025.5n 0 17024.5n 0 17025.5n {vdd} 19024.5n {vdd} 19025.5n 0
+ 21024.5n 0 21025.5n {vdd} 22024.5n {vdd} 22025.5n 0 23024.5n 0 23025.5n {vdd} 25024.5n {vdd} 25025.5n 0 27024.5n 0 27025.5n {vdd})
vcode_mid code_mid_drive 0 pwl(0 {vdd} 7024.5n {vdd} 7025.5n 0 17024.5n 0 17025.5n {vdd} 19024.5n {vdd} 19025.5n 0
+ 21024.5n 0 21025.5n {vdd} 22024.5n {vdd} 22025.5n 0 23024.5n 0 23025.5n {vdd} 25024.5n {vdd} 25025.5n 0 27024.5n 0 27025.5n {vdd}
+ 28024.5n {vdd} 28025.5n 0 30024.5n 0 30025.5n {vdd} 31024.5n {vdd} 31025.5n 0)
vcode7 code7_drive 0 pwl(0 {vdd} 7024.5n {vdd} 7025.5n 0 17024.5n 0 17025.5n {vdd} 22024.5n {vdd} 22025.5n 0 23024.5n 0 23025.5n {vdd}
+ 28024.5n {vdd} 28025.5n 0 30024.5n 0 30025.5n {vdd} 31024.5n {vdd} 31025.5n 0)
vcode8 code8_drive 0 pwl(0 {vdd} 1024.5n {vdd} 1025.5n 0 2024.5n 0 2025.5n {vdd} 7024.5n {vdd} 7025.5n 0 19024.5n 0 19025.5n {vdd}
+ 21024.5n {vdd} 21025.5n 0 23024.5n 0 23025.5n {vdd} 25024.5n {vdd} 25025.5n 0 27024.5n 0 27025.5n {vdd} 28024.5n {vdd} 28025.5n 0)

* logic inputs through 100 ohm, code[4:0] and code[6:5] from one source each
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 code_low_drive code0 100
rcode1 code_low_drive code1 100
rcode2 code_low_drive code2 100
rcode3 code_low_drive code3 100
rcode4 code_low_drive code4 100
rcode5 code_mid_drive code5 100
rcode6 code_mid_drive code6 100
rcode7 code7_drive code7 100
rcode8 code8_drive code8 100

.param judged_only=0
.param stop={judged_only > 0.5 ? 17.5u : 33.5u}
.tran 0.5n {stop} uic
.save v(vout) v(xdut.ph) v(xdut.phw) v(xdut.s) v(vdd)
.control
set wr_singlescale
run
wrdata vout.txt v(vout) v(xdut.ph) v(xdut.phw) v(xdut.s) v(vdd)
rusage time
.endc

.end
