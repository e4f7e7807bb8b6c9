# wincyc

wincyc is a 9-bit two-direction cyclic switched-capacitor DAC in IHP SG13G2 that sets the reference of a processor core's voltage regulator for adaptive voltage scaling. A code is a direction bit and eight magnitude bits, and the output is VM + (1 - 2 code[8]) code[7:0] x 0.30 V / 256, from 0.2512 V to 0.8488 V with VM = 0.55 V. Every conversion starts at VM, and the direction bit swaps the order of the reference capacitor's two levels, so the output steps up or down from mid-rail and no reference below VM is needed. A conversion takes ten cycles of a 10 MHz clock, and the held output updates 1.0 us after the load. Two gates hold the output: a wide one that tracks a new code and a narrow one that opens last and alone refreshes the held code, so no device is on at the output while it holds.

```
            vm  vmp  vsum                                    vout (2 pF hold + 1 pF regulator input)
             |   |    |                                        ^
      +------v---v----v-------+   o   +------------------+     |
      |  wincyc_core (drawn)  |------>| wincyc_hold      |-----+
      |  Cx, Cy, Cr, switches |       | wide, narrow gate|
      +--^----------------^---+       +--------^---------+
       s |  o             | p1 p2 p1e p2e pr   | ph phb phw phwb
      +--v-----------+    | pre selp selm      |
      |  wincyc_amp  |  +-+--------------------+--+
      |  (drawn)     |  |  wincyc_phases           |<-- clk
      +--^-----------+  |  RC dead times, no latch |
         | pb           +--^--------------------^--+
      +--+----------+      | rst_cycle bit_cycle | busy
      | wincyc_bias |      | hold_cycle up down  |
      +-------------+   +--+---------------------+--+
                        |  wincyc_seq (d_cosim)     |<-- load, code[8:0], rst_n
                        +---------------------------+--> busy
```

## Results

Figures from the whole run of `.ci/run` on a clean clone of commit 3984452 on 2026-12-24 (`signoff run` of each configuration in signoff/; the run record of doc/verification.rst). wincyc_core and wincyc_amp are simulated from their extracted layouts (capacitance), wincyc_bias, wincyc_hold and wincyc_phases from their schematics, so every figure of a bench that holds the core or the amplifier is an extracted-layout figure; the sequencer runs through d_cosim. INL, DNL and noise come from the error model (wincyc/model.py), whose parameters come from block and conversion runs at the same corner. doc/datasheet.rst is the reference manual with the full electrical characteristics and curves; doc/verification.rst describes the benches and gives the CPU time of each.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| 16 codes, distance from the endpoint line | 2 LSB | 0.107 | 0.437 | 0.887 | 0.046 | 0.301 | met |
| offset of that line (own row) | +-10 mV | +0.04 | +0.02 | -0.13 | +0.14 | -0.47 | met |
| settling error over the hold interval from 1.0 us | 0.5 LSB | 0.033 | 0.163 | 0.195 | 0.054 | 0.242 | met |
| hold tracking of a -255 to +255 step (own row) | 0.25 LSB | | 0.018 | 0.020 | | | met |
| overshoot of vout while the gates track a step (own row) | 10 % | 5.8 | 4.5 | 3.3 | 11.9 | 10.3 | missed at ff_cold and ff_hot, pending |
| offset at code zero, mean -+ 3 sigma of 30 samples | +-10 mV | -4.14 to +2.79 | | | | | met |
| supply current while converting | 400 uA | 295 | | | | | met |
| phase margin, worst of four configurations | 60 deg | 72.2 | 76.9 | 81.3 | 65.3 | 64.0 | met; 64.8 at ff_cold moved to 125 C and 1.08 V |
| bias start-up, longer of ramp and zero-current start | 2 us | 0.16 | 0.25 | 0.12 | 0.10 | 0.22 | met |
| full-scale drift over supply and temperature | 1.5 LSB | 0.76 | 0.42 | | 1.37 | | met |
| zero drift over supply and temperature | 1.5 LSB | 0.58 | 1.10 | | 0.56 | | met |
| sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | | met |
| settling at a 20 MHz bit clock (stretch) | 0.5 LSB | 1.46 | | 30.7 | | | missed, gates nothing; the fast mode is not built yet |
| amplifier input offset, sigma of 30 samples (own row) | 0.9 mV | 0.54 | | | | | met |
| unsettled fraction of a phase-2 step (own row) | 8e-4 | | 1.5e-4 | 2.7e-4 | | | met |
| injection per bit cycle at code zero (own row) | +-0.5 mV | -0.14 | -0.02 | -0.003 | -0.22 | -0.59 | missed at ff_hot, pending |
| phase-order faults of the generator alone, sequencer delay 0 and 5 ns (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| narrow hold gate opening after the load edge (own rows) | 970 to 990 ns | 979.6 | 987.5 | 987.7 | 973.5 | 974.6 | met |
| hold pedestal after a write at 0.25, 0.55 and 0.85 V (own row) | +-0.29 mV | -0.02 to +0.16 | +0.02 to +0.13 | +0.01 to +0.11 | -0.06 to +0.19 | -0.14 to +0.19 | met |
| hold pedestal in a refresh at 0.25, 0.55 and 0.85 V (own row) | +-0.29 mV | -0.02 to +0.14 | +0.01 to +0.12 | +0.01 to +0.11 | -0.06 to +0.18 | -0.06 to +0.19 | met |
| held output over four refreshes (own row) | 0.5 LSB | | 0.13 | | | 0.29 | met |
| first conversion after power-up against the next (own row) | 0.5 LSB | | | 0.28 | | | met |
| rst_n inside a tracking window: hold completes, then +0 (own rows) | 0.5 LSB, 10 mV | 0.03, 0.55 | | | | | met |
| Cx/Cy ratio error of the extracted core, with the deliberate 0.16 % Cx trim (wincyc_core) | 0.2 % | up to 0.185 over tt, ss_hot, ff_cold | | | | | met |
| phase margin of the extracted amplifier with an ideal bias (wincyc_amp) | 60 deg | 65.3 to 74.2 over tt, ss_hot, ff_cold | | | | | met |
| DRC, LVS and own layout rules of wincyc_core and wincyc_amp | 0 | 0 | | | | | met |
| INL, 3-sigma mismatch (model) | 1 LSB | 0.133 | 0.155 | 0.292 | 0.139 | 0.235 | met |
| DNL, 3-sigma mismatch (model) | 0.5 LSB | 0.228 | 0.258 | 0.4996 | 0.253 | 0.254 | met, at ss_cold by 0.0004 LSB with the Cx trim |
| output noise, estimate (model) | 0.4 mV | 0.191 | 0.204 | 0.143 | 0.190 | 0.265 | met |
| model against the whole circuit, 16 codes | 0.5 LSB | 0.315 | | | | | met |
| sequencer setup and hold slack, routing violations (OpenROAD flow) | 0 | 4.54 ns, 0.124 ns, 0 | | | | | met; power estimate 33.7 uW |

signoff/pending lists every row above that is not met, with its reason; doc/attempts/ keeps the attempts at each missed row.

## Set-up and use

A fresh machine of this project's kind (Debian with the kit, ngspice, Verilator, Icarus and the `signoff` command installed) needs two commands. The first runs the main job, the 16 codes at typical, and prints their figures. The second runs the tests.

    make setup codes
    make setup test

`signoff` is the project's sign-off command and a tool the project needs. Only a run whose last line reads SIGNOFF PASS is signed off. `make signoff` runs it whole on signoff/wincyc.toml, as CI does, and signoff/pending lists every row that is not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level wincyc.spice |
| layout/ | the klayout.db script that draws wincyc_core and wincyc_amp, their picture script and the layout rule script |
| rtl/ | the sequencer and its d_cosim wrapper |
| tb/ | the sequencer's self-checking testbench and reset test |
| benches/ | plain ngspice decks; the drift bench writes its decks at run time from wincyc/benches.py; benches/model/ holds the block decks of the error model |
| flow/, scripts/sequencer_flow.py | the sequencer's inputs to the stock OpenROAD flow, and the script that runs it and reads its slack, violations and power |
| wincyc/ | stimulus, measurement and bench scripts in Python, and the error model (model.py, model_bench.py, linearity.py) |
| signoff/ | the sign-off configurations (the whole converter, and the drawn core and amplifier), the locked limits and the pending list |
| crossing/, scripts/crossing.py | the crossing runs of `make crossing`, outside CI |
| tests/ | pytest tests, planted faults in tests/faults/, test inputs in tests/cases/ |
| doc/ | datasheet, verification record, design review, failures, attempts at missed limits, pictures |
