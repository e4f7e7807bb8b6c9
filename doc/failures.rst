Design failures
===============

Each entry is a failure met while building wincyc, with its cause and the fix that went in.

Transmission gates dead at VM at ss_cold
----------------------------------------

A DC sweep of a 2 um CMOS gate at ss, -40 C and 1.08 V gave 70 kohm at 0.55 V with 0.13 um channels, because VM sits between the NMOS and PMOS thresholds there. Longer channels have lower thresholds in this process, and the same gate with 0.5 um channels peaked at 13.5 kohm near 0.65 V (1 um gave 18.8 kohm, with less W/L). Every gate that passes VM or the output range uses 0.5 um channels, and the widths are set for the resistance each needs at that corner.

Whole-circuit operating point did not converge
----------------------------------------------

The first whole-circuit run stopped in the operating point, through gmin and source stepping and the transient fallback, with "timestep too small". The summing node, the floating capacitor plates and the latches of the phase generator have no defined DC state. The whole-circuit benches now start from zero with ``uic`` and ramp the supply over 50 ns, as the chip powers up, and the shunt option was not needed.

First conversion after power-up had no reset
--------------------------------------------

With the clock held low until the first conversion, the phase-1 latches of wincyc_phases had never been transparent, so ``rst_prev`` came up high at random and blocked ``pr`` in the first reset cycle. The output began from 0.10 V in place of VM, and the held +0 was 5 mV low. The benches now run the clock for two cycles while rst_n is low, which writes every latch, and the first load comes after that.

Whole-circuit runs four times slower with the sequencer present
---------------------------------------------------------------

ngspice cuts the truncation tolerance ``trtol`` from 7 to 1 for the whole circuit as soon as an XSPICE instance is present, so the d_cosim sequencer quadrupled the number of time points. ``set xtrtol=7`` in the simulator's start-up lines keeps the default. Together with ``reltol=1e-3`` the run time fell from 215 to 55 CPU seconds per simulated microsecond, and the held output of the offset run moved by 0.05 mV.

Code-zero output 3.6 mV low
---------------------------

The first whole circuit at tt held +0 at 3.6 mV below VM (schematic, offset bench, one run). Halving the summing-side switches halved the error, so it was channel charge, and moving the dummies showed where. The half-size dummies on s, clocked by ``p2eb``, switch while ``p2e`` is still partly on, so part of their channel charge crosses to the plates of Cx and Cr on every cycle instead of returning to s. That is the likely mechanism; the runs show the size of the effect, not its path. Without them the held +0 read -0.25 mV, and with extra dummies on the plates clocked by ``p2eb`` it read +1.4 to +3.1 mV. Only the plate-side dummies of the vsum switches remain. The runs used the amplifier's first cut from the bias and amplifier work in progress.

Timestep too small on clock edges
---------------------------------

With gear integration at ``reltol=1e-3`` the codes bench stopped with "timestep too small" on a clock edge at 8.1 us, in the standard cells of the phase generator, and the phase generator's own bench stopped the same way at tt and ff_cold. Gear at ``reltol=1e-4`` cured it but took 158 CPU seconds per simulated microsecond. Trapezoidal integration at ``reltol=1e-3`` ran the codes bench at tt through (52 s per simulated microsecond, 0.14 LSB from the line), but the drift point at 1.32 V and -40 C still stopped within the first clock cycles. On that point, trapezoidal integration failed at ``reltol`` 5e-4 and 3e-4, and with ``xtrtol`` at 1 or 3, and ran through at 2e-4 (84 s per simulated microsecond with three runs sharing the machine). A first whole run of CI at 2e-4 then stopped every whole-circuit bench at ff_cold on the first clock edge, at 99.85 ns. There, trapezoidal integration at 1e-4 and gear at 2e-4 ran through, while moving the bridge thresholds, slowing the bridge edges or delaying the bridge inputs did not help. Every failure fell within 0.15 ns before a clock edge's midpoint, where the input buffer switches and the sequencer's bridge sees its threshold, so the cause is taken to be the meeting of the sequencer's events with a fast analog edge. The configuration uses trapezoidal integration at ``reltol=1e-4``, the one setting that ran through at every failing point that was tried. The injection bench at tt gave -0.054 mV per cycle with gear at ``reltol=1e-4``, -0.041 mV with gear at ``1e-3`` and -0.062 mV with trapezoidal integration at ``1e-3``, so the tolerance moves a held output by far less than the 0.1 LSB that the rows resolve.

ff_cold whole-circuit runs stop with trouble at vm
--------------------------------------------------

At ``reltol=1e-4`` the codes and settle benches of the first landing stopped at ff_cold at 5.45 us and 1.60 us with "timestep too small" and "trouble with node vm". Those decks drove the clock as a PWL source and changed the code inputs exactly on clock edges, so the sources had corners within a rounding error of each other. The decks now drive the clock from a PULSE source and change load and code 25 ns away from any clock edge, and the generator has no latches. With both changes the codes bench ran through at ff_cold (0.40 LSB from the endpoint line, schematic, ``signoff sim`` of the codes bench) at the tolerance that CI uses. Which of the two changes cured it was not isolated.

A block bench of the hold (the pedestal bench) stopped the same way at tt on a clock edge while it started from an operating point and ran without the core's estimated plate loads. Slower clock edges, a 0.2 ns maximum step or gear integration each let it run through. It now starts from zero with ``uic`` and a supply ramp, as the whole-circuit benches do, and ran through at every corner.

Stability operating point found only by the transient fallback
--------------------------------------------------------------

The stability bench gave its summing node a DC level through 100 Mohm to the output, less VM - VSUM. Newton's method found no solution with that path at any corner, and in the reset configuration the floating plates of Cx and Cr made it worse, so ngspice fell back to a transient operating point. The DC path is now 1 TH, which is a short at DC and open at every frequency of the sweep (which starts at 100 Hz), the bias and amplifier nodes start from a ``.nodeset`` near their running levels so the bias cannot settle at zero current, and Cx and Cr keep their phase-1 levels in the reset configuration, where they are off the loop. The operating point now converges without gmin or source stepping at every corner, and the bench prints the bias current and the amplifier's output level at each configuration.

Reset loop short of phase margin at fast, hot and low supply
------------------------------------------------------------

The crossing runs of ``make crossing`` gave 56.2 degrees in the reset configuration at the fast process with fast passives, 125 C and 1.08 V, and 58.5 degrees at ss_cold with fast passives (extracted core and amplifier). In reset the 2 um reset short sits in the loop with Cy, and its RC put a pole near 75 MHz there. The short is now 6 um: the margin there rose to 62.6 and 68.6 degrees and to 64.8 degrees at ff_cold. Its channel charge only moves the start of a conversion, which the eight halvings divide by 256. The fast, hot, low-supply case is kept as a row of the sign-off configuration.

Hold gate spikes and pedestal on every refresh
----------------------------------------------

With the gate opening 30 ns after the hold cycle's falling edge, the opening spike leaves the settle window, but each refresh still closes and opens the gate. The gate drivers of the first cut gave edges of about 0.5 ns and the half-size dummies on vout switched with the gate. On the pedestal bench at tt (a steady amplifier output, two hold cycles, schematic) the pedestal was -0.37, +0.33 and +0.32 mV at 0.25, 0.55 and 0.83 V, and the refresh moved vout by up to 2.2 mV, most of it a spike of about 1 ns as the dummy released its charge before the gate had closed. Delaying the dummies by 2 ns at both edges cut the pedestal to +0.05 to +0.17 mV but gave a 4.3 mV opening spike, since vout then took the gate's charge before the dummy took it back. The dummies now switch with the gate's opening and 2 ns after its closing, the gate edges take about 1.5 ns through 45 kohm, and the NMOS dummy is 4.24 um: the pedestal is -0.19, +0.16 and +0.14 mV and the refresh moves vout by 1.0 to 2.0 mV at tt. The remaining spike is at the closing, when the channel forms from the charge of both o and vout. doc/attempts/ keeps the runs.

Held output droops at 125 C
---------------------------

The settle bench at ss_hot missed its row by 0.005 LSB (0.505 LSB, extracted core and amplifier) on its last 10 MHz step, to -128. The bench then slowed its clock to 5 MHz for the references, which stretched that step's hold interval to 1.8 us, and vout rose at a steady 0.33 mV/us through it. A hold-alone ngspice run of the schematic at ss_hot, with vout starting at 0.40 V and o held by a source (the deck was not kept), gave 0.57 to 0.68 mV/us whatever the level of o, and a split of the currents gave 0.52 nA from the n-well of each PMOS (the gate and its dummy) into its p+ diffusion on vout, the same for both although their areas differ: it follows the diffusion edge along the gate, 8 um for each. The NMOS leak 2 pA. At 10 MHz the interval is 0.9 us, so the droop stays under 0.6 mV there; the refresh row at ss_hot and the drift bench's 125 C points see it. The settle bench now loads its last step once more at the fast rate, so each measured interval is one at the rate of its step, and the repeat itself is not measured. The leakage itself is not cut yet: a smaller PMOS gate would slow the tracking at the top of the range, and a dummy with less edge along its gate would cancel less overlap charge.

Amplifier gain lost at the bottom of the range at 125 C
-------------------------------------------------------

The held -255 rose by 2 to 3.6 mV from -40 to 125 C on the drift bench (1.90, 1.54 and 3.08 LSB
at tt, ss_hot and ff_cold, ``signoff sim`` with the core and amplifier extracted), while +255 moved by 0.1 to 0.4 mV. A DC sweep of the bias and amplifier schematics
alone (an ngspice deck that was not kept) gave an open-loop gain of 1942 at 0.25 V out at -40 C and 152 at 125 C, against 700 to 900
elsewhere at 125 C: the bias is constant-gm, so its current and the output NMOS's overdrive rise
with temperature, and at 0.25 V out that device left saturation. Widening it alone broke the
match between its gate and the mirror's diode voltage and moved every code by 1.5 to 3 mV. The
mirror's source resistors now drop 0.09 V in place of 0.12 V, the output NMOS became 36 um in
place of 24 um so that its gate still sat at the diode voltage (it is 18 by 0.5 um since the
phase-margin fix below), and the Miller capacitor is 0.72 pF: the
drift is 1.07, 0.94 and 1.49 LSB in the whole run of CI on a clean clone on 2026-12-24, core and
amplifier extracted (doc/attempts/full_scale_drift_4.rst to _6.rst).

Step bench out of step with the hold's ports
--------------------------------------------

When the hold gained its dummy gate inputs ``phd`` and ``phdb``, the step bench still instanced
wincyc_hold with the old ports, and its runs stopped in ngspice with "Too few parameters for
subcircuit type wincyc_hold" (a whole ``signoff run`` of the working tree, 2026-12-24), so the
phase2_residual row had no value. The bench now drives the dummies as the generator would: on
while the gate is open in the core fixture, off while it is closed in the rate fixture.

Model short of the transistors at full scale
--------------------------------------------

The first cut of the error model took its per-cycle offset from one conversion of +0 alone and
its pedestal from the pedestal bench's steady output at 0.25, 0.55 and 0.85 V. Against the whole
circuit on the 16 codes at tt (agreement bench, ``signoff sim``, core and amplifier extracted) it
missed by 0.69 LSB at +255 and 0.64 LSB at -255, the model's span being 1.3 LSB short. A
conversion of -255 with the amplifier output read after every bit cycle showed each cycle adding
about 0.68 mV per volt of the level it ends at, beyond what the capacitors and the amplifier's
input error account for, and the hold gate stepping vout by -0.8 mV as it opened after a
conversion, against -0.16 mV on the steady pedestal bench. The model now takes c(v), a quadratic
in the level a cycle ends at, from conversions of +0, -255 and +255, and the pedestal from the
same conversions, as the held output 1.88 us after the load against vout just before the gate
opens, and the halving factor of a real conversion from +1 less +0. The largest difference is
0.22 LSB in the whole run of CI on 2026-12-24. The level-dependent term acts as an error in the
halving factor, so the model's DNL without mismatch rose from 0.03 to 0.27 LSB at tt; the whole
circuit shows it too, as 0.21 LSB between +127 and +128 on the codes bench. The mechanism behind
it was not isolated: a coupling of 0.65 fF from the summing-side plates to the output, read from
the extracted core, explains about half of it.

Held output leaked away at the fast hot corner
----------------------------------------------

At ff, 1.32 V and 125 C the held -255 of the one-gate hold moved 1.42 LSB between refreshes
(settle bench, extracted core and amplifier) and 4.84 LSB over four refreshes. Operating points
of the hold's devices gave 6 nA into vout at 0.25 V, 3.9 nA of it gate current from the NMOS dummy,
which stayed on through the hold. A DC run of single devices at ff_hot (this page's runs of the
hold were made with ``signoff sim`` or plain ngspice runs of small decks, which were not kept)
gave 0.12 nA per um of PMOS width from its n-well into a node at 0.25 V, the same at 0.13 and
0.5 um channels and with or without drain area, 0.94 nA per um from an NMOS held on with its
channel at 0.25 V, and under 0.04 nA per um from an off NMOS. The hold now has no device on at
vout through the hold, no dummies, and PMOS gates on a well at vmp, which cuts their leakage to
0.07 nA per um; the 7.5 um of PMOS on vout leak about 0.55 nA at 0.25 V and ff_hot.

One minimum-length gate could not serve both ends of the range
--------------------------------------------------------------

A first cut with a 4 um, 0.13 um PMOS and a 4 um, 0.5 um NMOS and no dummies gave a pedestal of
-2.0 to -3.2 mV at 0.25 V at tt, ff_cold and ff_hot (pedestal bench, schematic), all of it the
NMOS's channel charge, since at 0.25 V its overdrive is largest. Five times slower gate edges
only halved it, because the 3 pF on vout keeps the charge split in the fast regime for any edge
that leaves time to track. A minimum-length NMOS small enough for the pedestal conducts 2.7 uS
per um at 0.55 V at ss_cold, against 59 uS per um at 0.5 um length, so the mid range needs the
long NMOS. The hold now has a wide gate with the long NMOS, which opens first, and a narrow
minimum-length gate, which opens last and returns the wide gate's charge to o.

Late closing reopened the gate after the hold cycle
---------------------------------------------------

The first two-gate cut closed the narrow gate on a delayed copy of hold_d that also fell late.
At the end of the hold cycle that copy was still high when the hold delay's output returned, so
the narrow gate closed again for a few ns at the start of the next conversion, and the pedestal
bench measured that glitch's edge (-0.4 to -1.5 mV at every corner). The closing copy is now
gated with hold_d itself, and the narrow gate's enable cannot outlast hold_d. The phases bench's
order check would count such a glitch as an extra hold window.

Refresh disturbed by the wide gate and by o at the falling clk edge
-------------------------------------------------------------------

With both gates closing on every refresh, the refresh bench read 1.57 LSB at ss_hot and 3.48 LSB
at ff_hot (schematic hold and phases): the wide gate's opening put a dip of about 3 mV on vout
for 10 ns, and the gate closed while o still moved from the phase-1 edges. Gating the wide gate
with busy, so that a refresh uses the narrow gate alone, gave 0.19 and 0.71 LSB. The rest was o
itself, which moves by about 0.4 mV at the hold cycle's falling clk edge, so a refresh now closes
the narrow gate about 6 ns after that edge: 0.13 and 0.21 LSB.

Fast gate closing made vout overshoot
-------------------------------------

With gate edges of 1 to 4 ns, vout overshot a full-scale step up by 13 % at tt and 20 % at
ff_cold (settle bench, schematic), more than the first cut, because the new gates are stronger at
the fast corners. Closing edges of about 10 ns brought it under 7 % but starved the gates at
ss_cold, where the step to +128 ended 90 mV short: the amplifier then charges the 3 pF at about
11 V/us through gates that conduct only once their drive is well past threshold. Opening the
wide gate 6 ns later gave ss_cold its time back but left vout unsettled at ff_hot (0.52 LSB),
where o needs about 25 ns to recover from the wide gate's opening. A resistor of 1.5 kohm
between o and the wide gate brought the overshoot to 7 % but, on a step down, sat in the wide
NMOS's source and turned it off in the mid range: the drift bench's +0 after +255 at the slow
process, 1.08 V and -40 C held 27 mV above VM. The hold now has 1.5 kohm at each wide device's
source on a step up (the vout side of the NMOS, the o side of the PMOS), an 8 um wide NMOS for
the mid range at ss_cold, PMOS wells on vmp for the range near 0.70 V, closing edges of 4 to
5 ns, and a wide gate that opens about 6 ns after the hold cycle's falling clk edge, once o has
settled at ss_cold. The full-scale step up still overshoots by 11.9 % at ff_cold
(doc/attempts/hold_overshoot_3.rst).

Stability bench without a DC path at vout
-----------------------------------------

In the reset, phase 1 and phase 2 configurations both hold gates are open, and with no device on
at vout the node had no DC path at all; the operating point failed at tt and ff_cold through gmin
and source stepping and the transient fallback. The old hold's NMOS dummy, on in those
configurations, had given vout one through its gate current. The bench now puts 100 Mohm from
vout to ground, open far below the crossover. The model's amplifier deck and the step bench have
the same configurations and were missed: the first clean-clone CI run of the two-gate hold lost
the model's figures at tt and ff_cold, and with them the planted Cx fault's clean run, and the
step bench's operating point converged only through the transient fallback. Both decks now have
the same 100 Mohm.

Settle window ended at the wrong gate
-------------------------------------

The settle and reset_hold figures ended each hold interval 2 ns before ``ph`` closed. The wide
gate closes a few ns before ``ph`` in a write, so the next step's first millivolts fell inside the
window and the settle bench read 6 to 11 LSB for steps that had settled to 0.03 LSB. The whole-
circuit decks now save the wide gate's ``phw`` too, and a hold interval ends at the first gate to
close.

Phases bench ran one sequencer delay twice
------------------------------------------

benches/phases.sp set ``seqdelay=0`` on its own ``.param`` line after signoff's header, and
ngspice keeps the later value, so the runs labelled 5 ns ran with no delay. The deck no longer
sets it, and the phase-order figure reads the run's own deck, header included, for the windows
it expects. At 5 ns the generator gave no order fault and hold openings of 973.5 to 988 ns at
every corner.

Held value depended on the code before it
-----------------------------------------

At ss_cold the two-gate hold held +0 at 0.550997 V after +255, 0.549560 V after +0 and
0.549252 V after -255 (whole-circuit runs writing one code after another, extracted core and
amplifier). The wide gate opened about 6 ns after the hold cycle's falling clk edge, while o was
still settling from the 3 pF with a time constant of 8 to 10 ns and vout was 1 to 5 mV from it,
and the narrow gate, about 250 kohm in the mid range at ss_cold, returned neither that error nor
the wide gate's charge. The same runs, repeated on each variant below, gave these held values.

- The wide gate conducting to the narrow gate's opening: +0 within 0.03 mV whatever came before,
  but -255 held 2.1 mV below o, because nothing returned the wide gate's charge at 0.25 V.
- The wide gate opening on its own rppd and cap_cmim stage about 12 ns before the narrow gate, on
  fast edges: 0.10 LSB at ss_cold, but at ff_hot the narrow gate opened while o still rang from
  the wide gate's charge, 10 ns earlier, and -255 was held 2.3 mV above its ideal level. An RC
  stage spreads only 1.6 times over the corners, and o needs about 25 ns at ss_cold to settle
  and 20 to 25 ns at ff_hot to recover, so no RC delay served both.
- The same with opening edges four times slower and the delay 2 ns shorter: the wide gate began
  to open at 971 ns at ss_cold, before vout had tracked o, and +0 after +255 was held 0.59 LSB
  above +0 after itself.
- The wide gate's delay from a copy of the bias current charging a capacitor, whose time follows
  the amplifier's own speed (26 ns at ss_cold, 11 ns at ff_hot): the mirror's drain, switched
  between vdd and the ramp, kicked pb through its gate capacitance and o by 2 mV at ff_hot. The
  current is now steered to vss outside the ramp, so the mirror stays saturated.
- Half-size dummies on the o side of the wide gate did not reduce o's ringing at ff_hot and were
  not kept.

- Opening edges two and three times slower on that ramp: o rang longer at ff_hot, and -255 was
  held 1.6 to 1.9 mV above its ideal level, against 1.5 mV with the edges as they were.

The wide gate now opens when a bias-current ramp, started at the hold cycle's falling clk edge,
crosses an NMOS threshold, which lengthens the delay at the slow corner twice over (lower current,
higher threshold): about 26 ns after the edge at ss_cold and 7 ns at ff_hot. At ss_cold +0 and
+31 are now held within 0.12 LSB of the same code held after itself. At ff_hot o still rings
when the narrow gate opens 17 ns after the wide one, so a write leaves -255 about 0.7 mV above
the level a refresh finds, which the refresh row sees (signoff/pending).

Leaner phase generator moved the halving factor at ff_cold
----------------------------------------------------------

A phase generator with 130 MOS instead of 138 (the complements of p2, p2e, pr and selp taken
straight from their gates, the ring's or2 cells split into a nor and an inverter, up and down
inverted before their delays) ran the phases bench about 6 % faster with the same phase order and
the same codes at tt within 0.01 mV. The whole run of signoff/wincyc.toml then read a halving
factor of 0.50055 at ff_cold against 0.50010 with the generator as it was, and the model's DNL
there rose from 0.26 to 0.51 LSB. The change was taken out; which of its parts moves the charge
that phase 2 leaves on Cx and Cy was not isolated.

Settling read without the refreshes that follow a write
-------------------------------------------------------

The settle bench loaded a new code every 1.0 us and compared each step with the same code written
after itself, so no refresh followed a judged write, and the write's own pedestal cancelled out.
Read against the value that four refreshes then hold (the settle bench as it now stands,
extracted core and amplifier), the design of commit f207e58 gave 0.564 LSB at ff_cold (-255 after
+255), 0.711 LSB at ss, 1.32 V and -40 C, and 0.566 LSB at ff, 1.08 V and 125 C, against 0.5
LSB. In a write both hold gates track, the wide one stops first, and the narrow one stopped 10 to
17 ns later at the fast corners, while o still rang from the wide gate's opening, so the write kept
a level of its own; a refresh, on the narrow gate alone, then moved vout to another.

The narrow gate's delay now charges an NMOS gate instead of a cap_cmim, which spreads about 7 ns
over the corners instead of 14, so the gate stops 30 to 37 ns after the hold cycle's falling clk
edge. The wide gate's ramp has a PMOS with its gate on VM beside the bias-current source, which
adds current wherever the wide NMOS is strong, so the wide gate stops 3 ns after that edge at the
fast corners and 6 ns at the slow process and 1.32 V, and still 24 ns at ss_cold; a narrow diode
holds the ramp once it has tripped, so both sources stay saturated. The narrow gate then tracks
for 25 to 29 ns after the wide one everywhere but ss_cold and ss_hot, and the settle bench reads
0.125 to 0.244 LSB at every corner and at both crossings. doc/attempts/settling_1.rst to _4.rst
keep the runs.

Two steps on the way failed. With the PMOS on VM and no clamp, the ramp rose to the supply once it
had tripped, both PMOS sources left saturation, and their gate charge kicked pb and VM, so o rang
through the refreshes and the refresh bench read 0.70 LSB at ff_hot. A clamp of 1 / 0.5 um then
conducted before the ramp tripped, since a 0.5 um channel has the lower threshold in this process,
and took most of the small ss_cold current: the wide gate opened 36 ns after the edge, 2 ns
before the narrow gate, and -255 read 1.775 LSB at ss_cold. The clamp is now 0.15 / 0.13 um, as
short as the sense device.

The wide gate now stops while o still moves from the clock edge at the fast corners and at tt,
so the pedestal row's reading, o 1 ns before the wide gate stops, read o's transient (up to 6 mV
at ff_hot) instead of the hold. Both pedestal rows now read the held vout against o 1 ns before
the refresh's narrow gate stops, when o has recovered and no wide gate acts; on the design of
f207e58 that reading gives +0.15 to +0.35 mV after a write at tt, where the old one gave -0.18 to
+0.03 mV, since it also sees the write's level that the refresh moves.

With the hold's timing above, the full-scale drift on the ff process rose from 1.32 to 1.56 LSB
(drift bench, extracted core and amplifier, the clean-clone run of the run record against a
``signoff sim`` of commit f207e58). At 1.08 V and 125 C the amplifier ends a conversion of +255 at
846.65 mV, 1.5 mV below its level at -40 C. The old write's narrow gate stopped about 24 ns
after the hold cycle's falling clk edge, while o still rang from it, and held 847.39 mV; it now
stops after about 31 ns and holds 846.87 mV, 0.22 mV above the settled o. In both, vout droops
about 0.2 mV before the reading. The row is open in signoff/pending.

Phase margin read from a voltage source alone
---------------------------------------------

The stability and amp_margin benches broke the loop at the amplifier's inverting input with a
series voltage source alone. That reading is exact only where the amplifier's input draws no
current against the network that drives it; the input pair's gate capacitance (48 by 1 um) loads
the summing node, so the reading overstated the margin by 6 to 12 degrees, and the datasheet
claimed 65.6 deg at ff_cold and 63.8 at ff_hot. The hold configuration was read only with o at
VM. Both benches now combine a series voltage source and a shunt current source at that point
(Middlebrook's double injection), and the stability bench reads phase 1, phase 2 and hold with o
at 0.25, 0.55 and 0.85 V. Read so, the design of commit 27eeeeb gives 58.0 deg at ff_cold
(reset), 55.3 deg at ff_hot (hold, o at 0.85 V), 57.2 deg at the fast process, 125 C and 1.08 V,
and 57.9 deg on the amplifier's own configuration at ff_cold (``signoff sim`` of both benches at
every corner, extracted core and amplifier).

The reset loop at ff_cold was the harder case. A larger Miller capacitor (24 um square) met every
margin but slowed phase 2's slewing, so phase2_residual read 2.4e-3 against 8e-4 and DNL at
ss_cold 0.97 LSB; a longer nulling resistor helps the hold's heavy load but lifts the reset
loop's gain (about gm1 Rz above the zero) to where the higher poles take the phase; more
second-stage current, a wider reset short and a faster mirror each moved the margins by 0.5 to 4
degrees, one loop against the other (doc/attempts/stability_1.rst and _2.rst). The pole that the
output NMOS's gate puts behind the nulling resistor was the one to move: at 18 by 0.5 um in place
of 36 by 1 um its gate capacitance is a quarter, and the margin is 64.1 deg or more at every
corner, level and crossing (doc/attempts/stability_3.rst). At 22.5 um the full-scale drift on
the ff process read 1.89 LSB, so the width is 18 um.

With the new output NMOS the start-up bench's dead start found no operating point at ss_cold:
with the bias held at zero current, the amplifier's inner nodes and output float, gmin and source
stepping failed, and ngspice settled on the running state, so the dead-start current never left
its band and the figure was missing. The bench now also holds the amplifier's inner nodes and
output at their zero-current levels for the operating point (first, diode and cascode at 0 V,
the tail 0.2 V above VSUM, o at VSUM); the dead start then converges without stepping at every
corner, and the no_startup fault still fails the row.
