# wincyc

wincyc is a 9-bit two-direction cyclic switched-capacitor DAC in IHP SG13G2 that sets the reference of a processor core's voltage regulator for adaptive voltage scaling. A code is a direction bit and eight magnitude bits, and the output is VM + (1 - 2 code[8]) code[7:0] x 0.30 V / 256, from 0.2512 V to 0.8488 V with VM = 0.55 V. Every conversion starts at VM, and the direction bit swaps the order of the reference capacitor's two levels, so the output steps up or down from mid-rail and no reference below VM is needed. A conversion takes ten cycles of a 10 MHz clock, and the held output updates 1.0 us after the load.

```
            vm  vmp  vsum                               vout (2 pF hold + 1 pF regulator input)
             |   |    |                                   ^
      +------v---v----v-------+   o   +-------------+     |
      |  wincyc_core          |------>| wincyc_hold |-----+
      |  Cx, Cy, Cr, switches |       +------^------+
      +--^----------------^---+              | ph
       s |  o             | p1 p2 p1e p2e pr pre selp selm
      +--v----------+   +-+----------------+------+
      |  wincyc_amp |   |  wincyc_phases         |<-- clk
      +--^----------+   |  latches, non-overlap  |
         | pb           +--^---------------------+
      +--+----------+      | rst_cycle bit_cycle hold_cycle up down
      | wincyc_bias |   +--+----------------------+
      +-------------+   |  wincyc_seq (d_cosim)   |<-- load, code[8:0], rst_n
                        +-------------------------+--> busy
```

## Results

Figures from the whole run of `.ci/run` on a clean clone on 2026-12-23 (`signoff run signoff/wincyc.toml`), all on the schematic with estimated wire and plate loads. Nothing is extracted yet, and the error model is not built, so no figure comes from a layout or from the model. "no value" means that ngspice stopped with "timestep too small" at that corner (doc/failures.rst).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| 16 codes, distance from the endpoint line | 2 LSB | 0.146 | 0.174 | 0.193 | no value | met at three corners |
| settling error 1.0 us after load | 0.5 LSB | 2.51 | 3.11 | 1.95 | no value | missed, hold-gate opening spike |
| offset at code zero, mean and 3 sigma, 30 samples | +-10 mV | -3.61 to +3.42 | | | | met |
| supply current while converting | 400 uA | 294 | | | | met |
| phase margin, worst configuration | 60 deg | 68.4 | 68.5 | 71.1 | 64.8 | met |
| bias start-up, longer of ramp and zero-current start | 2 us | 0.16 | 0.25 | 0.12 | 0.10 | met |
| full-scale drift over supply and temperature | 1.5 LSB | 1.88 | 1.56 | 1.56 | 3.11 | missed |
| zero drift over supply and temperature | 1.5 LSB | 0.62 | 0.57 | 0.57 | 0.75 | met |
| sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | met |
| settling at a 20 MHz bit clock (stretch) | 0.5 LSB | 2.22 | 4.23 | 6.05 | 3.56 | missed, gates nothing |
| amplifier input offset, sigma over 30 samples (own row) | 0.9 mV | 0.58 | | | | met |
| unsettled fraction of a phase-2 step (own row) | 8e-4 | | 1.9e-4 | 1.3e-4 | | met |
| injection per bit cycle at code zero (own row) | +-0.5 mV | -0.047 | 0.212 | 0.051 | -0.187 | met |
| early select, hold or reset edges, sequencer delay 1 ps and 5 ns (own rows) | 0 | 0 | 0 | 0 | 0 | met |
| held output over four refreshes (own row) | 0.5 LSB | | 2.10 | | | missed |
| INL, DNL, noise, model agreement | 1, 0.5 LSB, 0.4 mV, 0.5 LSB | | | | | model not built |
| sequencer slack and routing | 0 | | | | | flow not built |

signoff/pending lists every row above that is not met, with its reason.

## Set-up and use

A fresh machine of this project's kind (Debian with the kit, ngspice, Verilator, Icarus and the `signoff` command installed) needs two commands. The first runs the main job, the 16 codes at typical, and prints their figures. The second runs the tests.

    make setup codes
    make setup test

`signoff` is the project's sign-off command and a tool the project needs. Only a run whose last line reads SIGNOFF PASS is signed off. `make signoff` runs it whole on signoff/wincyc.toml, as CI does, and signoff/pending lists every row that is not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top level wincyc.spice |
| rtl/ | the sequencer and its d_cosim wrapper |
| tb/ | the sequencer's self-checking testbench and reset test |
| benches/ | ngspice decks, most written by `make benches` from wincyc/benches.py |
| wincyc/ | stimulus, measurement and bench scripts in Python |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults in tests/faults/ |
| doc/ | datasheet, verification record, design review, failures |
