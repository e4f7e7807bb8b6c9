wincyc datasheet
================

wincyc is a 9-bit two-direction cyclic switched-capacitor DAC in IHP SG13G2. It sets the
reference of a processor core's voltage regulator for adaptive voltage scaling. A write of a
code starts a conversion of ten cycles of a 10 MHz clock, and the held output updates 1.0 us
later. The output steps up or down from VM = 0.55 V, so both directions use the same capacitors
and no reference below VM is needed. The held output is refreshed by reconverting the same code
every 1.0 us while no new code is written.

Block diagram
-------------

::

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

Each bit cycle, the sharing capacitor Cx samples VM against the summing-node level VSUM in
phase 1 and is placed beside the feedback capacitor Cy in phase 2, which halves the output's
distance from VM. The reference capacitor Cr adds the bit, its plate moving from VM+ to VM for an
up code and from VM to VM+ for a down code. Bits are taken LSB first, and a reset cycle before
them sets the output to VM.

Output hold
-----------

vout is held on 2 pF of cap_cmim beside the regulator's 1 pF input, and two gates connect it to
the amplifier's output o in the hold cycle. No device is on at vout while it holds, and the PMOS
gates sit in a well on vmp, so the held output leaks at most about 0.6 nA at 0.25 V and ff_hot (a
droop of about 0.2 mV between refreshes). vout rises above vmp only while a full-scale step up
overshoots, by up to about 55 mV at ff_cold, which leaves the PMOS drain junctions far from
conduction. vmp must come up no later than vdd: with vdd up and vmp low, the junctions at o and
vout would conduct into the unpowered well.

.. list-table::
   :header-rows: 1

   * - Gate
     - Devices
     - Closes
     - Opens
   * - wide
     - 8 um, 0.5 um NMOS (the mid range at ss_cold) and 5 um, 0.13 um PMOS, each with 1.5 kohm of rppd at its source on a step up
     - with the hold cycle, in a conversion that a write started (busy high)
     - when a copy of the bias current and a PMOS whose gate sits on VM, started at the hold cycle's falling clk edge, have charged about 180 fF to an NMOS threshold: about 24 ns after that edge at ss_cold, 11 ns at ss_hot, 6 to 7 ns at tt and at the slow process and 1.32 V, and 3 ns at the fast corners
   * - narrow
     - 1.5 um NMOS and 2.5 um PMOS at 0.13 um
     - with the hold cycle after a write; about 6 ns after the falling clk edge in a refresh
     - 970 to 990 ns after the conversion starts

The wide gate conducts until o has settled from the 3 pF at the slow corner and vout has tracked
it, so the held value does not depend on the code before it. Elsewhere o still rings after the
wide gate opens, so it opens early, while o may still move from the clock edge, and
the narrow gate tracks 25 to 29 ns longer, so a write leaves vout where the refreshes that follow
hold it. The ramp's bias current is smaller and its threshold higher at the slow corner, and the
PMOS on VM adds current wherever the wide NMOS is strong, at 1.32 V on the slow process too, so
the delay spreads about eight times over the corners, where an RC stage spreads 1.6 times. The
narrow gate's delay charges an NMOS gate, whose charge is smaller at the slow process, so it
spreads about 7 ns. The narrow gate opens last and returns the wide gate's channel charge to o at
the ends of the range; in the mid range at ss_cold both its devices are near threshold and part
of that charge stays on vout. A refresh converts the code again with the narrow gate alone, which
corrects the droop. Each gate closes on an edge of about 4 to 5 ns, which softens the pull on o
as a step starts.

Transfer function
-----------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - code
     - direction bit ``code[8]`` and magnitude ``code[7:0]``
   * - output
     - vout = VM + (1 - 2 code[8]) code[7:0] VREF / 256
   * - VREF
     - VM+ - VM = 0.30 V
   * - LSB
     - 1.172 mV
   * - range
     - 0.2512 V (-255) to 0.8488 V (+255); +0 and -0 both give VM

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - analog and logic supply
   * - vm, vmp, vsum
     - input
     - 0.55, 0.85, 0.35 V
     - references from the system, each specified with 200 ohm source impedance and 20 pF at the pin; vmp, which also biases the hold's PMOS wells, up no later than vdd; vm also drives the gate of a PMOS that times the wide hold gate
   * - clk
     - input
     - logic
     - 10 MHz conversion clock; phase 1 is its high half, phase 2 its low half
   * - rst_n
     - input
     - logic
     - reset, active low, synchronised to clk. After power-up, hold rst_n low for at least three rising clk edges with the clock running, before the first write.
   * - load
     - input
     - logic
     - write strobe, sampled on the rising clk edge
   * - code[8:0]
     - input
     - logic
     - direction bit and magnitude, sampled with load
   * - busy
     - output
     - logic
     - high from an accepted write until the last kept code is held
   * - vout
     - output
     - 0.25 to 0.85 V
     - held output, for the regulator's 1 pF input

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Timing
   * - write
     - load high at a rising clk edge writes ``code``
   * - conversion
     - ten clk cycles: reset, eight bit cycles, hold
   * - write while idle or refreshing
     - starts a conversion at once; vout holds the code 1.0 us after the write edge
   * - write while busy
     - the code is kept and converted after the running conversion; vout holds it within 2.0 us of the write edge, and a later write replaces the kept code
   * - busy
     - rises with an accepted write, falls on the edge that ends the hold cycle of the last kept code
   * - refresh
     - with load low, the held code is converted again every ten cycles and the narrow gate alone tracks it in the second half of the hold cycle; in every conversion the last gate opens 970 to 990 ns after the conversion starts
   * - reset
     - rst_n low stops the sequencer after any hold window in progress; afterwards +0 is converted once with busy high and then refreshed, so vout goes to VM. After power-up, rst_n low for three or more rising clk edges before the first write

Electrical characteristics
--------------------------

Over 1.08 to 1.32 V and -40 to 125 C, at the corners tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C),
ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C). Typical is tt; minimum and maximum are over
the corners that the row runs at. The source column says whether a figure comes from the whole
circuit with the core and amplifier extracted from their layouts (extracted), from a schematic, or
from the error model.

Figures from ``signoff run`` of each configuration on the tree of commit 93bf948 on 2026-12-25 (the run record of doc/verification.rst). The
table gives them over the five corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Source
   * - resolution
     -
     -
     - 9
     -
     -
     - bits
   * - supply current while converting
     - tt, three whole conversions
     - 
     - 314 uA
     - 
     - 400 uA
     - extracted
   * - sequencer power
     - flow's estimate at its fast corner (1.32 V, -40 C), the higher of its two corners
     - 
     - 
     - 33.7 uW (estimate)
     - 
     - flow
   * - 16 codes, distance from the endpoint line
     - 
     - 0.032 LSB
     - 0.032 LSB
     - 1.021 LSB
     - 2 LSB
     - extracted
   * - offset of the endpoint line
     - 
     - +0.30 mV
     - +0.81 mV
     - +1.24 mV
     - +-10 mV
     - extracted
   * - offset at code zero, mean -+ 3 sigma
     - tt, 30 mismatch samples
     - -4.15 mV
     - 
     - +5.21 mV
     - +-10 mV
     - extracted
   * - INL, 3-sigma capacitor and offset mismatch
     - all 511 codes
     - 0.142 LSB
     - 0.142 LSB
     - 0.808 LSB
     - 1 LSB
     - model
   * - DNL, 3-sigma capacitor and offset mismatch
     - all 511 codes
     - 0.218 LSB
     - 0.218 LSB
     - 0.536 LSB
     - 0.5 LSB (missed at ss_cold)
     - model
   * - output noise, rms
     - estimate from .noise plus kT/C
     - 0.145 mV
     - 0.187 mV
     - 0.252 mV
     - 0.4 mV
     - model
   * - model against the whole circuit
     - 16 codes, tt
     - 
     - 0.034 LSB
     - 
     - 0.5 LSB
     - model, extracted
   * - settling error over the hold interval from 1.0 us
     - full-scale steps both ways and the step from -255 into +0, each against the value held after its fourth refresh; also at ss, 1.32 V and -40 C (0.127 LSB) and ff, 1.08 V and 125 C (0.244 LSB)
     - 0.149 LSB
     - 0.163 LSB
     - 0.220 LSB
     - 0.5 LSB
     - extracted
   * - a code held after a full-scale step, against the same code held after itself
     - +0, +31, +128, -128 and each end after the other
     - 0.009 LSB
     - 0.010 LSB
     - 0.157 LSB
     - 0.25 LSB (own row)
     - extracted
   * - settling error at a 20 MHz clock
     - tt and ss_cold
     - 
     - 2.62 LSB
     - 14.5 LSB
     - 0.5 LSB (stretch, missed)
     - extracted
   * - full-scale drift
     - 1.08 to 1.32 V, -40 to 125 C, on the tt, ss and ff processes
     - 0.91 LSB
     - 1.10 LSB
     - 1.38 LSB
     - 1.5 LSB
     - extracted
   * - zero drift
     - the same points
     - 0.48 LSB
     - 0.84 LSB
     - 0.88 LSB
     - 1.5 LSB
     - extracted
   * - amplifier phase margin
     - loop gain by double injection at the amplifier's input; worst of reset and of phase 1, phase 2 and hold with o at 0.25, 0.55 and 0.85 V; also 65.1 deg at ff, 1.08 V and 125 C
     - 64.1 deg
     - 77.4 deg
     - 83.3 deg
     - 60 deg
     - extracted
   * - bias start-up time
     - from a 10 us supply ramp or the zero-current state
     - 0.100 us
     - 0.159 us
     - 0.247 us
     - 2 us
     - schematic (bias), extracted (amplifier)
   * - hold pedestal after a write
     - held vout against o before the refresh's narrow gate opens, steady output near 0.25, 0.55 and 0.85 V
     - -0.66 mV
     - -0.02 to +0.21 mV
     - +0.34 mV
     - +-0.29 mV (own row, missed at ss_cold and ff_hot)
     - extracted
   * - hold pedestal in a refresh
     - the same reading
     - -0.65 mV
     - -0.04 to +0.17 mV
     - +0.20 mV
     - +-0.29 mV (own row, missed at ss_cold)
     - extracted
   * - held output over four refreshes
     - after +255, -255 and +0, ss_hot and ff_hot
     - 
     - 
     - 0.26 LSB
     - 0.5 LSB (own row)
     - extracted
   * - overshoot of vout while the gates track a step
     - steps of 0.1 V or more between written codes
     - 
     - 4.1 %
     - 9.0 %
     - 10 % (own row)
     - extracted
   * - first conversion after power-up, against the same code converted next
     - worst of +0, -255 and +255, ss_cold
     - 
     - 
     - 0.17 LSB
     - 0.5 LSB (own row)
     - extracted
   * - sequencer setup and hold slack
     - flow, slow and fast corners, 5 % derate
     - 
     - 
     - 4.54 ns and 0.124 ns
     - 0 ns or more
     - flow
   * - sequencer routing violations
     - after detailed routing, 256 cells
     - 
     - 
     - 0
     - 0
     - flow

The DNL misses its limit at ss_cold (0.536 LSB), with the Cx units drawn 0.16 % longer than
Cy's: the halving factor read from a conversion of +1 is 0.50053 there, and it moves by 3e-4 to
6e-4 with changes to the phase generator, the amplifier and the hold's timing
(doc/attempts/dnl_1.rst to _4.rst). Equal units and a halving factor within 3e-4 of 0.5 at every
corner are the next piece of work. The injection per bit cycle at code zero, which the error model
reads from its conversion of +0, misses at ss_hot (+0.55 mV against +-0.5 mV); the output holds
twice it at code zero, inside the offset limit. The supply
current from ngspice leaves out the sequencer, which runs inside d_cosim; the flow's power
estimate (33.7 uW, about 26 uA at 1.32 V) stands for it and is an estimate from the flow's default
switching activity, not a simulation of the sequencer's own pattern.

A held code does not depend on the code before it: a code held after a full-scale step lies
within 0.16 LSB of the same code held after itself at every corner, the mid range at the slow
corners included, and from 1.0 us after a write vout stays within 0.25 LSB of the value that the
following refreshes hold, at every corner and at the crossings of ss with 1.32 V and -40 C and of
ff with 1.08 V and 125 C. The pedestal, the held output against the amplifier's output just
before the refresh's narrow gate opens, when o has recovered from the clock edge, stays within
+-0.29 mV except in the mid range at ss_cold (-0.66 mV after a write, -0.65 mV in a refresh),
where the narrow gate is near threshold and cannot return the wide gate's charge, and at 0.85 V
at ff_hot after a write (+0.34 mV). The pedestal is deterministic in the code, so it shows in the
transfer curve and the model carries it.

The first conversion after power-up takes vout up from 0 V, the largest step it ever tracks. Of
+0, -255 and +255 written straight after power-up at ss_cold, where the amplifier slews slowest,
the worst is held 0.17 LSB from the same code converted next (+0); the next refresh or write
removes the difference. A full-scale step up overshoots by up to 9.0 % of the step (54 mV at
ff_cold) for about 15 ns while the gates track, inside the write's hold cycle with busy high.
The regulator sees it. Its area is under 1 mV us, so a first-order reference filter of 1 MHz
turns it into a bump of under 7 mV and one of 100 kHz into under 0.7 mV. vmp must come up no
later than vdd (see the pins).

Curves
------

Each curve is drawn by scripts/datasheet_plots.py (``make datasheet-plots``) from the run folders
of the run named above.

.. figure:: datasheet_transfer_error.png

   Distance of the 16 codes from the endpoint line at each corner, from the codes bench (extracted
   core and amplifier), with the model's INL at tt without mismatch for comparison. The red lines
   are the 2 LSB limit.

.. figure:: datasheet_linearity.png

   INL and DNL of every code from the model at each corner, at the 3-sigma corner of capacitor and
   offset mismatch that gives the worst DNL. The major carries (+-127 to +-128 and +-63 to +-64)
   carry the halving factor's error.

.. figure:: datasheet_settling.png

   vout at tt through the settle bench's first write, -255 taken up from 0 V, and the +255 written
   after it with its four refreshes (extracted core and amplifier); and from 0.95 us after the
   load of +255 on, vout less the value held 100 ns into the fourth refresh's
   hold interval, in LSB; the dashed line is 1.0 us, each dotted line the start of a refresh's
   hold interval, and the red lines the 0.5 LSB limit.

Layout
------

wincyc_core (216.6 x 106.4 um) and wincyc_amp (83.3 x 57.9 um) are drawn by layout/draw.py
from the kit's PCells. Both pass the kit's DRC and LVS and the project's own latch-up and
wide-metal spacing script with no violation. wincyc_bias, wincyc_hold and wincyc_phases are not
drawn yet, and the sequencer's routed block from the flow is not placed beside them.

.. figure:: layout_core.png

   wincyc_core: Cx, Cy and Cr in one row of units in a ring of dummies, the switches below.

.. figure:: layout_amp.png

   wincyc_amp: the interdigitated input pair and mirror with dummies, the output stage and the
   Miller capacitor.
