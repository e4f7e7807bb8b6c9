wincyc model: +0, +1, -255 and +255 back to back, amplifier output after each bit cycle and the held output

.include ../../design/wincyc.spice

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

* +0, +1, -255, +255 loaded at 0.5 us and every 1 us after; the lowest magnitude bit, the seven
* others and the direction bit each from one source
vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
vrst rst_drive 0 pwl(0 0 149.5n 0 150.5n {vdd})
vload load_drive 0 pulse(0 {vdd} 474.5n 1n 1n 49n 1u 4)
vlowest lowest_drive 0 pwl(0 0 1024.5n 0 1025.5n {vdd})
vmagnitude magnitude_drive 0 pwl(0 0 2024.5n 0 2025.5n {vdd})
vsign sign_drive 0 pwl(0 0 2024.5n 0 2025.5n {vdd} 3024.5n {vdd} 3025.5n 0)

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
* after its load, as the codes bench reads it, against o 1 ns before phw falls through 90 % of
* the supply, since the wide gate stops conducting first and its charge belongs in the pedestal.
.control
set num_threads=1
save v(xdut.o) v(vm) v(vout) v(xdut.phw) v(vdd)
tran 0.5n 5.39u uic
meas tran o_vm find v(vm) at=1.35u
meas tran supply find v(vdd) at=1.4u
let high = 0.9*supply
* p0, loaded at 500 ns
meas tran o_p0_1 find v(xdut.o) at=747n
meas tran o_p0_2 find v(xdut.o) at=847n
meas tran o_p0_3 find v(xdut.o) at=947n
meas tran o_p0_4 find v(xdut.o) at=1047n
meas tran o_p0_5 find v(xdut.o) at=1147n
meas tran o_p0_6 find v(xdut.o) at=1247n
meas tran o_p0_7 find v(xdut.o) at=1347n
meas tran opened_p0 when v(xdut.phw)=$&high fall=1 td=1450n
let before_p0 = opened_p0 - 1n
meas tran tracked_p0 find v(xdut.o) at=$&before_p0
meas tran held_p0 find v(vout) at=2380n
* p1, loaded at 1500 ns
meas tran o_p1_1 find v(xdut.o) at=1747n
meas tran o_p1_2 find v(xdut.o) at=1847n
meas tran o_p1_3 find v(xdut.o) at=1947n
meas tran o_p1_4 find v(xdut.o) at=2047n
meas tran o_p1_5 find v(xdut.o) at=2147n
meas tran o_p1_6 find v(xdut.o) at=2247n
meas tran o_p1_7 find v(xdut.o) at=2347n
* m255, loaded at 2500 ns
meas tran o_m255_1 find v(xdut.o) at=2747n
meas tran o_m255_2 find v(xdut.o) at=2847n
meas tran o_m255_3 find v(xdut.o) at=2947n
meas tran o_m255_4 find v(xdut.o) at=3047n
meas tran o_m255_5 find v(xdut.o) at=3147n
meas tran o_m255_6 find v(xdut.o) at=3247n
meas tran o_m255_7 find v(xdut.o) at=3347n
meas tran opened_m255 when v(xdut.phw)=$&high fall=1 td=3450n
let before_m255 = opened_m255 - 1n
meas tran tracked_m255 find v(xdut.o) at=$&before_m255
meas tran held_m255 find v(vout) at=4380n
* p255, loaded at 3500 ns
meas tran o_p255_1 find v(xdut.o) at=3747n
meas tran o_p255_2 find v(xdut.o) at=3847n
meas tran o_p255_3 find v(xdut.o) at=3947n
meas tran o_p255_4 find v(xdut.o) at=4047n
meas tran o_p255_5 find v(xdut.o) at=4147n
meas tran o_p255_6 find v(xdut.o) at=4247n
meas tran o_p255_7 find v(xdut.o) at=4347n
meas tran opened_p255 when v(xdut.phw)=$&high fall=1 td=4450n
let before_p255 = opened_p255 - 1n
meas tran tracked_p255 find v(xdut.o) at=$&before_p255
meas tran held_p255 find v(vout) at=5380n
.endc

.end
