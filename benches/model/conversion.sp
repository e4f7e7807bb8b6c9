wincyc model: one conversion, amplifier output after each bit cycle and the held output

.include ../../design/wincyc.spice

* the lowest magnitude bit, the seven others, and the direction bit
.param lowest=0 ones=0 down=0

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

* the code loaded at 0.5 us
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pwl(0 0 474.5n 0 475.5n {vdd} 524.5n {vdd} 525.5n 0)
vlowest lowest_drive 0 {lowest*vdd}
vmagnitude magnitude_drive 0 {ones*vdd}
vsign sign_drive 0 {down*vdd}

* logic inputs through 100 ohm
rclk clk_drive clk 100
rrst rst_drive rst_n 100
rload load_drive load 100
rcode0 lowest_drive code0 100
rcode1 magnitude_drive code1 100
rcode2 magnitude_drive code2 100
rcode3 magnitude_drive code3 100
rcode4 magnitude_drive code4 100
rcode5 magnitude_drive code5 100
rcode6 magnitude_drive code6 100
rcode7 magnitude_drive code7 100
rcode8 sign_drive code8 100

* o after bit k is read at the end of the next phase 1, once p2e has opened, up to bit 7,
* since the hold gate loads o in the phase 1 after bit 8. The held output is read 1.88 us
* after the load, as the codes bench reads it, against vout 1 ns before ph falls through 90 %
* of the supply, by which time the dummies have not yet moved it.
.control
set num_threads=1
save v(xdut.o) v(vm) v(vout) v(xdut.ph) v(vdd)
tran 0.5n 2.39u uic
meas tran o_1 find v(xdut.o) at=747n
meas tran o_2 find v(xdut.o) at=847n
meas tran o_3 find v(xdut.o) at=947n
meas tran o_4 find v(xdut.o) at=1047n
meas tran o_5 find v(xdut.o) at=1147n
meas tran o_6 find v(xdut.o) at=1247n
meas tran o_7 find v(xdut.o) at=1347n
meas tran o_vm find v(vm) at=1.35u
meas tran supply find v(vdd) at=1.4u
let high = 0.9*supply
meas tran opened when v(xdut.ph)=$&high fall=1 td=1.45u
let before = opened - 1n
meas tran tracked find v(vout) at=$&before
meas tran held find v(vout) at=2.38u
.endc

.end
