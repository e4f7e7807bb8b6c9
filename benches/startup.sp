bias start-up after a supply ramp and from the zero-current state

* ramp from zero: supply and summing-node level rise together in 10 us
vsupply_ramp vdd_ramp 0 pwl(0 0 10u {vdd})
vmeter_ramp vdd_ramp bias_ramp 0
vvsum_ramp vsum_ramp 0 pwl(0 0 10u {vsum})
xbias_ramp bias_ramp 0 pb_ramp wincyc_bias
xamp_ramp vdd_ramp 0 pb_ramp vsum_ramp o_ramp o_ramp wincyc_amp
cload_ramp o_ramp 0 1p

* dead start: full supply, operating point held in the zero-current state
vsupply_dead vdd_dead 0 {vdd}
vmeter_dead vdd_dead bias_dead 0
vvsum_dead vsum_dead 0 {vsum}
xbias_dead bias_dead 0 pb_dead wincyc_bias
xamp_dead vdd_dead 0 pb_dead vsum_dead o_dead o_dead wincyc_amp
cload_dead o_dead 0 1p
.ic v(pb_dead)={vdd} v(xbias_dead.pc)={vdd} v(xbias_dead.nb)=0
* with the bias off, the amplifier's inner nodes and output float; they start where zero current
* leaves them, since Newton's method found no operating point for them at ss_cold (doc/failures.rst)
.ic v(xamp_dead.first)=0 v(xamp_dead.diode)=0 v(xamp_dead.cascode)=0 v(o_dead)={vsum} v(xamp_dead.tail)={vsum+0.2}

.control
set num_threads=1
save vmeter_ramp#branch vmeter_dead#branch
tran 2n 20u 0 10n

* the bias current is the whole supply current of the bias cell
let iramp = vmeter_ramp#branch
let idead = vmeter_dead#branch
meas tran ramp_settled avg iramp from=19u to=20u
meas tran dead_settled avg idead from=19u to=20u
meas tran ramp_before avg iramp from=17u to=18u
meas tran dead_before avg idead from=17u to=18u

* last exit from the 10 % band; a failed search keeps the -1
let ramp_error = abs(iramp - ramp_settled)/abs(ramp_settled)
let dead_error = abs(idead - dead_settled)/abs(dead_settled)
let ramp_last = -1
let dead_last = -1
meas tran ramp_last when ramp_error=0.1 cross=last
meas tran dead_last when dead_error=0.1 cross=last

let ramp_time = ramp_last - 10e-6
if ramp_time < 0
  let ramp_time = 0
end
let time_us = 1e6*ramp_time
if dead_last > ramp_time
  let time_us = 1e6*dead_last
end

* no figure unless both runs found a settled current of at least 2 uA
let drift = abs(ramp_settled - ramp_before)/ramp_settled + abs(dead_settled - dead_before)/dead_settled
let settled = ramp_settled
if dead_settled < settled
  let settled = dead_settled
end
let settled_ua = 1e6*settled
print settled_ua
if settled < 2e-6
  echo no start-up: settled bias current under 2 uA
else
  if drift > 0.02
    echo no start-up figure: bias current still moving at 20 us
  else
    if ramp_last < 0
      echo no start-up figure: ramp run never entered the band
    else
      if dead_last < 0
        echo no start-up figure: dead-start run never entered the band
      else
        print time_us
      end
    end
  end
end
.endc
.end
