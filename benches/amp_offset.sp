input offset of the core amplifier in unity feedback

vsupply vdd 0 {vdd}
vvsum vsum 0 {vsum}

xbias vdd 0 pb wincyc_bias
xamp vdd 0 pb vsum o o wincyc_amp
cload o 0 1p

.control
set num_threads=1
op
let vos_mv = 1000*(v(o) - v(vsum))
print vos_mv
.endc
.end
