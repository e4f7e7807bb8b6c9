# wincyc

wincyc is a 9-bit two-direction cyclic switched-capacitor DAC in IHP SG13G2 that sets the reference of a processor core's voltage regulator for adaptive voltage scaling. A code is a direction bit and eight magnitude bits, and the output is VM + (1 - 2 code[8]) code[7:0] x 0.30 V / 256, from 0.2512 V to 0.8488 V with VM = 0.55 V. Every conversion starts at VM, and the direction bit swaps the order of the reference capacitor's two levels, so the output steps up or down from mid-rail and no reference below VM is needed. A conversion takes ten cycles of a 10 MHz clock, and the held output updates 1.0 us after the load. Two gates hold the output: a wide one that tracks a new code until the amplifier has settled, timed by a ramp of its bias current and of a PMOS on VM, and a narrow one that opens last, about 25 ns after it wherever the amplifier rings, and alone refreshes the held code, so no device is on at the output while it holds, a held code does not depend on the code before it, and the refreshes leave a written code where they found it.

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
      +--^-----------+  |  RC dead times, no latch |<-- vm
         | pb        pb |  wide gate's bias ramp   |
      +--+----------+-->+--^--------------------^--+
      | wincyc_bias |      | rst_cycle bit_cycle | busy
      +-------------+      | hold_cycle up down  |
                        +--+---------------------+--+
                        |  wincyc_seq (d_cosim)     |<-- load, code[8:0], rst_n
                        +---------------------------+--> busy
```

## Results

Figures from `signoff run` of each configuration in signoff/ on the tree of commit 93bf948 on 2026-12-25 (the run record of doc/verification.rst names this run and the clean-clone run of `.ci/run` after it). wincyc_core and wincyc_amp are simulated from their extracted layouts (capacitance), wincyc_bias, wincyc_hold and wincyc_phases from their schematics, so every figure of a bench that holds the core or the amplifier is an extracted-layout figure; the sequencer runs through d_cosim. INL, DNL, noise and the injection per cycle come from the error model's block and conversion runs (wincyc/model.py) at the same corner. doc/datasheet.rst is the reference manual with the full electrical characteristics and curves; doc/verification.rst describes the benches and gives the CPU time of each.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| 16 codes, distance from the endpoint line | 2 LSB | 0.032 | 0.459 | 1.021 | 0.080 | 0.353 | met |
| offset of that line (own row) | +-10 mV | +0.81 | +1.24 | +0.30 | +0.67 | +0.91 | met |
| settling error from 1.0 us, against the value that the following refreshes hold | 0.5 LSB | 0.163 | 0.211 | 0.149 | 0.203 | 0.220 | met; 0.127 at ss, 1.32 V and -40 C and 0.244 at ff, 1.08 V and 125 C (own rows) |
| a code held after a full-scale step against the same code held after itself (own row) | 0.25 LSB | 0.010 | 0.147 | 0.157 | 0.009 | 0.009 | met |
| hold tracking of the -255 to +255 step and the steps into VM (own row) | 0.25 LSB | | 0.147 | 0.146 | | | met |
| overshoot of vout while the gates track a step (own row) | 10 % | 4.1 | 3.3 | 2.6 | 9.0 | 7.8 | met |
| offset at code zero, mean -+ 3 sigma of 30 samples | +-10 mV | -4.15 to +5.21 | | | | | met |
| supply current while converting | 400 uA | 314 | | | | | met |
| phase margin by double injection, worst of reset and of phase 1, phase 2 and hold with o at 0.25, 0.55 and 0.85 V | 60 deg | 77.4 | 77.6 | 83.3 | 72.2 | 64.1 | met; 65.1 at ff, 1.08 V and 125 C (own row) |
| bias start-up, longer of ramp and zero-current start | 2 us | 0.16 | 0.25 | 0.13 | 0.10 | 0.22 | met |
| full-scale drift over supply and temperature | 1.5 LSB | 1.10 | 0.91 | | 1.38 | | met |
| zero drift over supply and temperature | 1.5 LSB | 0.84 | 0.88 | | 0.48 | | met |
| sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | | met |
| settling at a 20 MHz bit clock (stretch) | 0.5 LSB | 2.62 | | 14.5 | | | missed, gates nothing; the fast mode is not built yet |
| amplifier input offset, sigma of 30 samples (own row) | 0.9 mV | 0.73 | | | | | met |
| unsettled fraction of a phase-2 step (own row) | 8e-4 | | 3.7e-4 | 4.4e-4 | | | met |
| injection per bit cycle at code zero (own row, model's +0 conversion) | +-0.5 mV | +0.22 | +0.55 | +0.31 | +0.11 | +0.21 | missed at ss_hot, pending |
| phase-order faults of the generator, sequencer delay 0 and 5 ns (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| narrow hold gate opening after the load edge (own rows) | 970 to 990 ns | 984.1 | 987.5 | 988.7 | 981.3 | 981.5 | met |
| hold pedestal after a write, held vout against o before the refresh's narrow gate opens, at 0.25, 0.55 and 0.85 V (own row) | +-0.29 mV | -0.02 to +0.21 | -0.09 to +0.28 | -0.66 to +0.24 | -0.07 to +0.22 | +0.01 to +0.34 | missed at ss_cold and ff_hot, pending |
| hold pedestal in a refresh, read the same way (own row) | +-0.29 mV | -0.04 to +0.17 | -0.05 to +0.16 | -0.65 to +0.15 | -0.09 to +0.20 | -0.08 to +0.20 | missed at ss_cold, pending |
| held output over the four refreshes after +255, -255 and +0 (own row) | 0.5 LSB | | 0.21 | | | 0.26 | met |
| first conversion after power-up against the next, worst of +0, -255 and +255 (own row) | 0.5 LSB | | | 0.17 | | | met |
| rst_n inside a tracking window: hold completes, then +0 (own rows) | 0.5 LSB, 10 mV | 0.03, 0.49 | | | | | met |
| Cx/Cy ratio error of the extracted core, with the deliberate 0.16 % Cx trim (wincyc_core) | 0.2 % | up to 0.185 over tt, ss_hot, ff_cold | | | | | met |
| phase margin of the extracted amplifier with an ideal bias, by double injection (wincyc_amp) | 60 deg | 72.2 and more over tt, ss_hot, ff_cold | | | | | met |
| DRC, LVS and own layout rules of wincyc_core and wincyc_amp | 0 | 0 | | | | | met |
| INL, 3-sigma mismatch (model) | 1 LSB | 0.142 | 0.323 | 0.808 | 0.196 | 0.474 | met |
| DNL, 3-sigma mismatch (model) | 0.5 LSB | 0.218 | 0.271 | 0.536 | 0.260 | 0.378 | missed at ss_cold, pending |
| output noise, estimate (model) | 0.4 mV | 0.187 | 0.202 | 0.145 | 0.185 | 0.252 | met |
| model against the whole circuit, 16 codes | 0.5 LSB | 0.034 | | | | | met |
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
