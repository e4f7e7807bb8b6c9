wincyc_phases: dead time, early phases and phase order over a realistic sequence

.param period=100n seqdelay=2n
* middle of the enable edge that follows the rising clk edge of cycle c
.func edge(c) {c*period + seqdelay - 0.5n}

* The supply ramps up from zero, because the ring and latches have no
* operating point that ngspice finds at ss_cold.
vdd vdd 0 pwl(0 0 20n {vdd})

* clock, rising edges at the cycle boundaries
vclk clk_source 0 pulse(0 {vdd} {period - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 100

* sequencer enables
* cycle 1 refresh of +0 (hold in 10), 11 conversion of -173 (hold in 20),
* 21 refresh of -173 aborted in 23 by a load of +173 (hold in 32), 33 refresh.
* The magnitude 173 is 10101101, taken LSB first from the second cycle.
vrst rst_source 0 pwl(0 0
+ {edge(1)} 0 {edge(1)+1n} {vdd} {edge(2)} {vdd} {edge(2)+1n} 0
+ {edge(11)} 0 {edge(11)+1n} {vdd} {edge(12)} {vdd} {edge(12)+1n} 0
+ {edge(21)} 0 {edge(21)+1n} {vdd} {edge(22)} {vdd} {edge(22)+1n} 0
+ {edge(23)} 0 {edge(23)+1n} {vdd} {edge(24)} {vdd} {edge(24)+1n} 0
+ {edge(33)} 0 {edge(33)+1n} {vdd})
vbit bit_source 0 pwl(0 0
+ {edge(2)} 0 {edge(2)+1n} {vdd} {edge(10)} {vdd} {edge(10)+1n} 0
+ {edge(12)} 0 {edge(12)+1n} {vdd} {edge(20)} {vdd} {edge(20)+1n} 0
+ {edge(22)} 0 {edge(22)+1n} {vdd} {edge(23)} {vdd} {edge(23)+1n} 0
+ {edge(24)} 0 {edge(24)+1n} {vdd} {edge(32)} {vdd} {edge(32)+1n} 0)
vhold hold_source 0 pwl(0 0
+ {edge(10)} 0 {edge(10)+1n} {vdd} {edge(11)} {vdd} {edge(11)+1n} 0
+ {edge(20)} 0 {edge(20)+1n} {vdd} {edge(21)} {vdd} {edge(21)+1n} 0
+ {edge(32)} 0 {edge(32)+1n} {vdd} {edge(33)} {vdd} {edge(33)+1n} 0)
vdown down_source 0 pwl(0 0
+ {edge(12)} 0 {edge(12)+1n} {vdd} {edge(13)} {vdd} {edge(13)+1n} 0
+ {edge(14)} 0 {edge(14)+1n} {vdd} {edge(16)} {vdd} {edge(16)+1n} 0
+ {edge(17)} 0 {edge(17)+1n} {vdd} {edge(18)} {vdd} {edge(18)+1n} 0
+ {edge(19)} 0 {edge(19)+1n} {vdd} {edge(20)} {vdd} {edge(20)+1n} 0
+ {edge(22)} 0 {edge(22)+1n} {vdd} {edge(23)} {vdd} {edge(23)+1n} 0)
vup up_source 0 pwl(0 0
+ {edge(24)} 0 {edge(24)+1n} {vdd} {edge(25)} {vdd} {edge(25)+1n} 0
+ {edge(26)} 0 {edge(26)+1n} {vdd} {edge(28)} {vdd} {edge(28)+1n} 0
+ {edge(29)} 0 {edge(29)+1n} {vdd} {edge(30)} {vdd} {edge(30)+1n} 0
+ {edge(31)} 0 {edge(31)+1n} {vdd} {edge(32)} {vdd} {edge(32)+1n} 0)
rrst rst_source rst_cycle 100
rbit bit_source bit_cycle 100
rhold hold_source hold_cycle 100
rdown down_source down 100
rup up_source up 100

xdut vdd 0 clk rst_cycle bit_cycle hold_cycle up down p1 p1b p2 p2b p1e p1eb p2e p2eb
+ pr prb pre preb selp selpb selm selmb ph phb wincyc_phases

* switch gates and wire
cp1 p1 0 20f
cp1b p1b 0 20f
cp2 p2 0 20f
cp2b p2b 0 20f
cp1e p1e 0 20f
cp1eb p1eb 0 20f
cp2e p2e 0 20f
cp2eb p2eb 0 20f
cpr pr 0 20f
cprb prb 0 20f
cpre pre 0 20f
cpreb preb 0 20f
cselp selp 0 20f
cselpb selpb 0 20f
cselm selm 0 20f
cselmb selmb 0 20f
cph ph 0 20f
cphb phb 0 20f

* With the project's reltol of 1e-3 the standard cells stop with a timestep
* too small at clock edges, so this bench tightens it again.
.option reltol=1e-4
.tran 1n 3.36u

* Every edge is read at vdd/2 between the saved points, so the figures
* need no .meas window. A figure with no event to measure prints "failed".
.control
save vdd vdd#branch clk p1 p1b p1e p1eb p2 p2b p2e p2eb pr prb pre preb selp selpb selm selmb ph phb
run

* thresholds and signal lists
let last = length(time) - 1
let vth = v(vdd)[last]/2
let start = 90e-9
set trues = ( p1 p1e p2 p2e pr pre selp selm ph )
set comps = ( p1b p1eb p2b p2eb prb preb selpb selmb phb )
* outputs checked for short pulses and for order against p2e
let glitch_p1 = 0
let glitch_p1e = 0
let glitch_p2 = 1
let glitch_p2e = 1
let glitch_pr = 1
let glitch_pre = 1
let glitch_selp = 0
let glitch_selm = 0
let glitch_ph = 1
let order_p1 = 0
let order_p1e = 0
let order_p2 = 0
let order_p2e = 0
let order_pr = 1
let order_pre = 0
let order_selp = 1
let order_selm = 1
let order_ph = 1

* phase groups for the dead time
let a = (v(p1) + v(p1e) + abs(v(p1) - v(p1e)))/2
let b = (v(pr) + v(pre) + abs(v(pr) - v(pre)))/2
let phase1 = (a + b + abs(a - b))/2
let phase2 = (v(p2) + v(p2e) + abs(v(p2) - v(p2e)))/2

* state code, so that the loop stops only where something crosses
let code = (v(clk) gt vth) + 2*(phase1 gt vth) + 4*(phase2 gt vth)
let weight = 8
foreach s p1 p1b p1e p1eb p2 p2b p2e p2eb pr prb pre preb selp selpb selm selmb ph phb
  let code = code + weight*(v($s) gt vth)
  let weight = 2*weight
  let last_$s = -1
  let rise_$s = -1
  let fall_$s = -1
  let new_$s = 0
  let tc_$s = -1
  let edges_$s = 0
end
let rise_phase1 = -1
let fall_phase1 = -1
let rise_phase2 = -1
let fall_phase2 = -1

* results
let gap = 1
let gaps = 0
let early = 1
let earlies = 0
let early_rise = 1
let early_rises = 0
let lead = 1
let leads = 0
let ph_pending = -1
let p1_pending_fall = -1
let p2_pending_fall = -1
let p1_pending_rise = -1
let p2_pending_rise = -1
let glitches = 0
let order_errors = 0
let windows = 0
let window_open = -1
let window_close = -1
let skew = 0
let pairs = 0

let n = length(time)
let i = 1
while i < n
  if code[i] ne code[i-1]
    let t0 = time[i-1]
    let t1 = time[i]

    * clk rising opens a window while p2e is still high
    let x0 = v(clk)[i-1]
    let x1 = v(clk)[i]
    let ok = (x0 lt vth) and (x1 gt vth)
    if ok
      let tclk = t0 + (vth - x0)*(t1 - t0)/(x1 - x0)
      let y0 = v(p2e)[i-1]
      let y1 = v(p2e)[i]
      let high = y0 gt vth
      let ok = (y0 gt vth) ne (y1 gt vth)
      if ok
        let tp2e = t0 + (vth - y0)*(t1 - t0)/(y1 - y0)
        if tp2e lt tclk
          let high = 1 - high
        end
      end
      let ok = high and (tclk gt start)
      if ok
        let window_open = tclk
        let window_close = 1
        let windows = windows + 1
      end
    end

    * crossings of every output and its complement
    foreach k 1 2 3 4 5 6 7 8 9
      set s = $trues[$k]
      set c = $comps[$k]
      let new_$s = 0
      let x0 = v($s)[i-1]
      let x1 = v($s)[i]
      let ok = (x0 gt vth) ne (x1 gt vth)
      if ok
        let t = t0 + (vth - x0)*(t1 - t0)/(x1 - x0)
        let new_$s = 1
        let tc_$s = t
        if t gt start
          let edges_$s = edges_$s + 1
          let ok = glitch_$s and ((t - last_$s) lt 10e-9)
          if ok
            let glitches = glitches + 1
          end
          let ok = (abs(t - last_$c) lt 1e-9) and ((x1 gt vth) ne (v($c)[i] gt vth))
          if ok
            let pairs = pairs + 1
            let skew = (skew + abs(t - last_$c) + abs(skew - abs(t - last_$c)))/2
          end
        end
        let last_$s = t
        if x1 gt vth
          let rise_$s = t
        else
          let fall_$s = t
        end
      end
      let x0 = v($c)[i-1]
      let x1 = v($c)[i]
      let ok = (x0 gt vth) ne (x1 gt vth)
      if ok
        let t = t0 + (vth - x0)*(t1 - t0)/(x1 - x0)
        if t gt start
          let edges_$c = edges_$c + 1
          let ok = (abs(t - last_$s) lt 1e-9) and ((x1 gt vth) ne (v($s)[i] gt vth))
          if ok
            let pairs = pairs + 1
            let skew = (skew + abs(t - last_$s) + abs(skew - abs(t - last_$s)))/2
          end
        end
        let last_$c = t
      end
    end

    * p2e falling closes the window
    let ok = new_p2e and (fall_p2e eq tc_p2e) and (window_close eq 1)
    if ok
      let window_close = tc_p2e
    end

    * select, hold or reset edges inside the window
    foreach s pr selp selm ph
      if new_$s and order_$s
        let ok = (tc_$s ge window_open) and (tc_$s le window_close)
        if ok
          let order_errors = order_errors + 1
        end
      end
    end

    * early phases against their late twins
    let ok = new_p1 and (tc_p1 gt start)
    if ok
      if fall_p1 eq tc_p1
        if fall_p1e ge rise_p1e
          let early = (early + (tc_p1 - fall_p1e) - abs(early - (tc_p1 - fall_p1e)))/2
          let earlies = earlies + 1
        else
          let p1_pending_fall = tc_p1
        end
      else
        if rise_p1e ge fall_p1e
          let early_rise = (early_rise + (tc_p1 - rise_p1e) - abs(early_rise - (tc_p1 - rise_p1e)))/2
          let early_rises = early_rises + 1
        else
          let p1_pending_rise = tc_p1
        end
      end
    end
    let ok = new_p1e and (p1_pending_fall gt 0) and (fall_p1e eq tc_p1e)
    if ok
      let early = (early + (p1_pending_fall - tc_p1e) - abs(early - (p1_pending_fall - tc_p1e)))/2
      let earlies = earlies + 1
      let p1_pending_fall = -1
    end
    let ok = new_p1e and (p1_pending_rise gt 0) and (rise_p1e eq tc_p1e)
    if ok
      let early_rise = (early_rise + (p1_pending_rise - tc_p1e) - abs(early_rise - (p1_pending_rise - tc_p1e)))/2
      let early_rises = early_rises + 1
      let p1_pending_rise = -1
    end
    let ok = new_p2 and (tc_p2 gt start)
    if ok
      if fall_p2 eq tc_p2
        if fall_p2e ge rise_p2e
          let early = (early + (tc_p2 - fall_p2e) - abs(early - (tc_p2 - fall_p2e)))/2
          let earlies = earlies + 1
        else
          let p2_pending_fall = tc_p2
        end
      else
        if rise_p2e ge fall_p2e
          let early_rise = (early_rise + (tc_p2 - rise_p2e) - abs(early_rise - (tc_p2 - rise_p2e)))/2
          let early_rises = early_rises + 1
        else
          let p2_pending_rise = tc_p2
        end
      end
    end
    let ok = new_p2e and (p2_pending_fall gt 0) and (fall_p2e eq tc_p2e)
    if ok
      let early = (early + (p2_pending_fall - tc_p2e) - abs(early - (p2_pending_fall - tc_p2e)))/2
      let earlies = earlies + 1
      let p2_pending_fall = -1
    end
    let ok = new_p2e and (p2_pending_rise gt 0) and (rise_p2e eq tc_p2e)
    if ok
      let early_rise = (early_rise + (p2_pending_rise - tc_p2e) - abs(early_rise - (p2_pending_rise - tc_p2e)))/2
      let early_rises = early_rises + 1
      let p2_pending_rise = -1
    end

    * hold opening ahead of the next p1
    let ok = new_ph and (fall_ph eq tc_ph) and (tc_ph gt start)
    if ok
      if rise_p1 gt fall_p1
        let lead = (lead + (rise_p1 - tc_ph) - abs(lead - (rise_p1 - tc_ph)))/2
        let leads = leads + 1
      else
        let ph_pending = tc_ph
      end
    end
    let ok = new_p1 and (rise_p1 eq tc_p1) and (ph_pending gt 0)
    if ok
      let lead = (lead + (tc_p1 - ph_pending) - abs(lead - (tc_p1 - ph_pending)))/2
      let leads = leads + 1
      let ph_pending = -1
    end

    * dead time between the phase groups, negative for an overlap
    let x0 = phase1[i-1]
    let x1 = phase1[i]
    let ok = (x0 gt vth) ne (x1 gt vth)
    if ok
      let t = t0 + (vth - x0)*(t1 - t0)/(x1 - x0)
      if x1 gt vth
        let rise_phase1 = t
        let ok = (fall_phase2 ge rise_phase2) and (fall_phase2 gt start)
        if ok
          let gap = (gap + (t - fall_phase2) - abs(gap - (t - fall_phase2)))/2
          let gaps = gaps + 1
        end
      else
        let fall_phase1 = t
        let ok = (rise_phase2 gt fall_phase2) and (t gt start)
        if ok
          let overlap = t - (rise_phase1 + rise_phase2 + abs(rise_phase1 - rise_phase2))/2
          let gap = (gap - overlap - abs(gap + overlap))/2
          let gaps = gaps + 1
        end
      end
    end
    let x0 = phase2[i-1]
    let x1 = phase2[i]
    let ok = (x0 gt vth) ne (x1 gt vth)
    if ok
      let t = t0 + (vth - x0)*(t1 - t0)/(x1 - x0)
      if x1 gt vth
        let rise_phase2 = t
        let ok = (fall_phase1 ge rise_phase1) and (fall_phase1 gt start)
        if ok
          let gap = (gap + (t - fall_phase1) - abs(gap - (t - fall_phase1)))/2
          let gaps = gaps + 1
        end
      else
        let fall_phase2 = t
        let ok = (rise_phase1 gt fall_phase1) and (t gt start)
        if ok
          let overlap = t - (rise_phase1 + rise_phase2 + abs(rise_phase1 - rise_phase2))/2
          let gap = (gap - overlap - abs(gap + overlap))/2
          let gaps = gaps + 1
        end
      end
    end
  end
  let i = i + 1
end

* figures
meas tran supply avg i(vdd) from=100n to=3.3u
let figure = -supply*1e6
echo "idd_ua = $&figure"
if gaps gt 0
  let figure = gap*1e9
  echo "gap_ns = $&figure"
else
  echo "gap_ns = failed"
end
if earlies gt 0
  let figure = early*1e9
  echo "early_ns = $&figure"
else
  echo "early_ns = failed"
end
if early_rises gt 0
  let figure = early_rise*1e9
  echo "early_rise_ns = $&figure"
else
  echo "early_rise_ns = failed"
end
if leads gt 0
  let figure = lead*1e9
  echo "ph_lead_ns = $&figure"
else
  echo "ph_lead_ns = failed"
end
let ok = (edges_pr gt 1) and (edges_pre gt 1) and (edges_p2 gt 1) and (edges_p2e gt 1) and (edges_ph gt 1)
if ok
  echo "glitches = $&glitches"
else
  echo "glitches = failed"
end
if windows gt 0
  echo "order_errors = $&order_errors"
else
  echo "order_errors = failed"
end
if pairs gt 0
  let figure = skew*1e9
  let unpaired = edges_p1 + edges_p1b + edges_p1e + edges_p1eb + edges_p2 + edges_p2b + edges_p2e + edges_p2eb
  let unpaired = unpaired + edges_pr + edges_prb + edges_pre + edges_preb + edges_selp + edges_selpb + edges_selm + edges_selmb
  let unpaired = unpaired + edges_ph + edges_phb - 2*pairs
  echo "skew_ns = $&figure"
  echo "unpaired_edges = $&unpaired"
else
  echo "skew_ns = failed"
  echo "unpaired_edges = failed"
end
.endc

.end
