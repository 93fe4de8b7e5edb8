Design notes
============

Failures met while building the first transistor-level cut and the first drawn Wien core, each with
its cause and the change that fixed it. Figures come from the schematic unless they are marked as
extracted, from ``signoff sim`` runs at the typical corner unless stated, or from the full
``signoff run`` where that is said.

Squarer gates drifted for milliseconds after enable
----------------------------------------------------

The first detector biased its AC-coupled squarer gates through pseudo-resistors of two
diode-connected PMOS devices. After enable the gate levels moved by several millivolts over about
a millisecond, and the amplitude followed them down while the integrator sat still. The cause was
the size of the pseudo-resistors (far above 1 Gohm) against any step of the preamplifier outputs,
together with rectification of the 35 mV gate swing. The gates are now biased through
weak-inversion channels whose conductance follows the squarer current, so the coupling corner sits
near f0/10 in both ranges and the gates settle within a few cycles. The reference device is coupled
to the common mode of all four preamplifiers, so a common step moves squarers and reference alike.

Integrator mirror ratio off by a factor of two
----------------------------------------------

The 1:8 PMOS mirror that returns the squarer sum to the integrator gave 1:4, because its 2 um
output device and its 16 um input device do not share the same narrow-width threshold shift. The
integrator then saw an error with no signal at all and drove the gain to its minimum. The mirror is
now four equal 2 um units against one.

Quadrature compensation latched the network
-------------------------------------------

With the compensation inverters taking A+ and Y- directly, the high range stopped oscillating for
any Gc above about 0.05 G2, and A settled 0.27 V below the trip point. An inverter from A into Y
and the gain stage from Y back into A form a common-mode loop whose DC gain is
Gc / G2 times K G2 / G1. With G1 small at DC this exceeded one. The compensation now takes its
input from the quadrature sense preamplifiers of the detector, whose output is -2 (VA - VY) on a
diode-connected load, and the common-mode loop has three inversions.

Node capacitance at Y four times the budget
-------------------------------------------

With every network device at L = 0.5 um and the PMOS four times the NMOS width, the first high
range ran at 79 deg with the compensation on, and the phase got worse as C1 and C2 were reduced.
The gate area on each Y node (R2, gain stage, trim pairs and preamplifiers) was near 390 um2,
about 1 pF against a budget of 0.5 pF. The NMOS devices moved to L = 0.35 um and the PMOS to half
the width, and the high range then reached 86 deg with Gc = 0.07 G2.

Lvt PMOS in triode at 70 C
--------------------------

After the change above, code 0 did not oscillate at 70 C, even at the typical corner. The
replica's PMOS (lvt, L = 0.35 um) carried the DAC current with 27 mV across it, so every network
PMOS was in triode and the gain stage lost its output resistance. Short lvt PMOS devices have a
very low threshold. A sweep of the PMOS geometry against the replica current showed 102 mV of
headroom for 24/1 at ff and 70 C (4 mV for 48/0.35). Every PMOS on the rail is now lvt at
L = 1 um with the same width as its NMOS. Code 0 then runs at 12.8 kHz and 13.5 kHz at 0 C and
70 C in the low range.

Output conductance at A sets G1
-------------------------------

With L = 0.35 um the gain stage and trim pairs give an output conductance at A of about 0.4 G2
by themselves, so R1 was cut to 0.1 G2 and K0 raised to 3.6. The output conductance rises at low
rail voltage, which raised the code 0 frequency by about 40 % over the ideal law before the PMOS
change above.

Trim sinks out of headroom at ff and 70 C
-----------------------------------------

The first trim pairs were current-starved inverters with an lvt NMOS half, whose common source had to
sit above a current sink. At ff and 70 C, code 0, that source was at 43 mV, the sink was in triode,
the PMOS half pushed its surplus into A, and A settled 37 mV above the trip point. The pairs are now
PMOS only, with tails of twice the loop's split, and a matched NMOS sink takes the sum of both pairs'
DC out of each A node. The sinks have the whole trip-point voltage across them.

Integrator mirror off by 22 % at ff and 70 C
--------------------------------------------

After the trim change, code 0 at the fast corner still did not start. The operating point showed the
integrator's squarer copy at 1.22 times one squarer current, which is almost exactly the amplitude
set point, so the detector read full amplitude from a dead network and the integrator never moved.
At ff and 70 C the lvt PMOS diode of the squarer mirror sat at 0.12 V, while its copy had 0.66 V
across it, and drain-induced barrier lowering at L = 2 um made up the difference. The mirror units are
now 2/8. The proportional path had the same error at ten times the current, which used up a third of
the trim range. Making its mirror long too slowed node sq enough to give a limit cycle at code 255 in
the high range (envelope 129 % at the slow corner), so its reference now runs through a copy of the
same mirror chain and the error cancels between the two sides. Code 0 then starts within 9 cycles at
the fast corner in both ranges, and the set point was lowered from 1.26 to 1.135 squarer currents,
because the old value had been tuned with the mirror error in it.

Straight gain stage as a planted fault
--------------------------------------

The planted circuit fault wires the gain stage straight (Y+ into A+), which turns K negative. The
network then never oscillates, the midband bench finds no cycle to measure, and the sign-off tool
counts function_tt as not measured rather than failed, so it reports no catch. Two faults that keep an
oscillation going were tried instead. The swapped cross-coupling of the two trim pairs runs away to
0.9 Vpp (-22 dB) when the network starts above the needed gain, but dies when it starts below it,
which depends on the code and corner. The detector rail tied to ground ran away in the low range and
gave an irregular waveform in the high range. Neither catches reliably, so the straight gain stage is
kept, its row stands in the pending list as a tool row, and ``tests/fault_standin.sh`` stands in. It
applies the patch to a copy and passes when neither range oscillates at the typical corner.

Frequency range across corners
-------------------------------

The unit current was raised from IREF/24 to IREF/22 after the trim change lowered code 255 by about
10 %. Across corners and 0 C to 70 C the full run then gave 11.2 kHz to 19.8 kHz at code 0 and
203 kHz to 308 kHz at code 255 in the low range (10 times that in the high range). The worst code 0
(fast, 70 C) and the worst code 255 (slow, 70 C) are a factor of 10.3 apart, against the 12.2 that
the coverage rows need. Two effects take the range: the output conductance at A rises at the low
rail voltage of code 0, and the R2 PMOS reaches 0.79 of its weak-inversion gm/I at code 255. Both
rows stay open until the network devices are resized for the corners.

Slicer load on A and its enable kick
------------------------------------

The slicer's 100 fF coupling capacitor works into a node that also carries 145 fF to ground, so
each A node sees 67 fF to 69 fF, the same with the slicer on or off within 2.4 fF, rather than the
100 fF that the plan budgets in C1. The difference is within the estimated wire loads. Enabling the
slicer takes its input nodes from ground to their trip point and pushes A+ and A- up together by
about 16 mV (tt). The step is common mode and happens when the search starts.

Quadrature compensation on and off
----------------------------------

The nominal sample of the quadrature bench (tt, no mismatch, one secant correction to about 200 kHz)
was run with the compensation as designed and with its switches inverted, so that it is on in the low
range and off in the high range. High range (code 2 to 6): 78.6 deg with the compensation off, 85.9
deg with Gc = 0.075 G2 and 88.75 deg with Gc = 0.15 G2, which is kept (midband at code 128 then reads
90.2 deg). Low range (code 140 to 174): 88.4 deg with the compensation off as designed, and 96.6 deg
with Gc = 0.075 G2 switched on, so it stays off there.

Bias and rail slow after a supply ramp
--------------------------------------

Every bench used to start from a solved operating point. With the supply, the reference supply and
the pins ramped from 0 V in 10 us and no operating point solved (``uic``), the DAC current and the
bias outputs came within 1 % of their final values 143 us to 186 us after the ramp began, and VDDA
after 109 us to 360 us. The integrator level ``err`` followed at 101 us to 162 us, so an enable at
50 us started the amplitude loop from the wrong state. These figures are from the ``powerup_bias``
testbench on the previous netlists of ``bias_dac`` and ``replica_rail`` (``signoff sim`` at tt, slow
and fast, both ranges, codes 0 and 255, schematic).

The ramp carries every PMOS mirror gate up with vdd, because most of its gate capacitance is to the
source. The unit gate held about 85000 um2 of gate (both DAC arrays and the IREF copies) and only
the 1 uA of the unit diode pulled it back down. The fold gate did the same at a fifth of the DAC
current. In the rail, ref_gate (7200 um2) came down only at the current of the kick device, and the
pass gate could not move before that.

Each of the three gates now has a start-up pull. A short PMOS copy of the gate's current is compared
with a narrow NMOS copy of the current that feeds it (IREF for the unit gate, copy_sum for the fold
gate, vlt for ref_gate). While the copy is the weaker, an inverter turns on an NMOS that pulls the
gate down. The pulls release at about two thirds, one half and 40 % of the final current, and are off
in operation (the testbench prints the pull gates, all below 20 nV at the end of the run). The last
few percent settle with the time constant of the diode-connected gate, so the unit diode now takes
three copies of IREF (66 units, 3 uA) and settles three times faster. The DAC current moves by no more
than 0.25 % at any corner. The replica rail phase margin is unchanged at 68.4 deg to 76.0 deg over
codes 0 and 255 at tt, slow and fast (``replica`` testbench, ``signoff sim``, schematic).

The same testbench on the new netlists gives the times below, in microseconds from the start of the
ramp (``signoff sim signoff/oveq.toml powerup_bias --corner X --at range_hi=0,1 --at code=0,255``,
schematic). Each cell is the worst of both ranges.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - DAC current
     - Bias outputs
     - VDDA
     - ``err``
   * - tt, 0
     - 23.6
     - 30.0
     - 31.4
     - 48.7
   * - tt, 255
     - 15.6
     - 16.2
     - 9.2
     - 47.9
   * - slow, 0
     - 22.4
     - 34.0
     - 38.0
     - 51.5
   * - slow, 255
     - 24.3
     - 33.0
     - 13.1
     - 51.2
   * - fast, 0
     - 35.1
     - 42.0
     - 31.8
     - 45.8
   * - fast, 255
     - 27.9
     - 28.5
     - 16.1
     - 44.0

The slowest signal (42 us, fast corner, code 0) leaves 58 us before en may rise at 100 us. The
``powerup_settling`` row holds the slowest of the DAC current, the bias outputs and VDDA to 70 us.
``err`` belongs to the amplitude loop, is printed for reference and is not part of that row.

Zero-current state of the rail reference
----------------------------------------

The reference branch of the rail (xref_p, xref_cas, xref_n) and the cascode bias (xbias_p into
fold_bias) hold each other at zero current, because xref_cas takes its gate from fold_bias. Only
xkick, a 12/0.35 device across the cascode, left that state, and how much current it carried
depended on vlt against ref_low at each corner. xkick is removed. The sensed pull on ref_gate ends
the zero-current state as soon as irail flows, at every corner, and lets go once the reference
current is about 40 % of its final value.

First start-up pulls too weak or too late
-----------------------------------------

The first pulls were PMOS devices with the sense node as gate, source on the pulled gate and body at
vdd. At the slow corner the unit gate settles near 1.06 V, where such a device has almost no drive
left, so the pull stopped short and the DAC current crept up at the diode's own rate. The sense node
now drives an inverter and an NMOS pull, whose drive does not depend on the level of the pulled gate.

The first NMOS sinks of the sense nodes were stacks of four long devices. copy_sum stays near 0 V
until the DAC current flows, so the inner nodes of the fold stack floated up during the ramp and the
fold pull came on about 14 us late. Each sink is now one narrow device.

The first PMOS copies had the length of the mirrors they copy (16 um to 20 um). At tens of nanoamps
their drain capacitance made the sense nodes slow, and the fold pull overshot to several times the
final fold current, which then recovered at the fold gate's own time constant. The copies are now
4 um long.

Start-up pulls that fired without a reference
---------------------------------------------

With the reference current at zero, each sense node started at 0 V and its pull fired once during the
ramp. That left the DAC and the rail conducting, with a current that decayed over milliseconds as the
diode-connected gates crept back up. A 4 um by 4 um MIM capacitor from vdd to each sense node now
lifts it with the supply, so a pull fires only once its reference current has pulled the sense node
down. With the IREF pin open, the supply current 1 ms after the ramp is 2.1 nA at tt and 112 nA at
the fast corner, the same as with the previous netlists (hand run of the same ramp, schematic).

Sensed currents rang in the testbench
-------------------------------------

``powerup_bias`` measures the bias currents through zero-volt sources. With trapezoidal integration
those currents alternated between two values from one time step to the next, up to 13 % apart, long
after every node voltage had settled, so the 1 % test never passed. The testbench integrates with
gear, which does not ring.

Common mode of node A in the low range
--------------------------------------

With the bias and rail settled, the ``powerup`` testbench at the fast corner in the low range needs 25
cycles after enable against 9 cycles in the ``startup`` testbench, which starts from an operating
point (``signoff sim`` at fast, code 0, schematic). The outputs overshoot to 53 mVpp and then stay
below 90 % of their final 32.8 mVpp until cycle 25. At enable, A+ and A- are still 35 mV to 48 mV
below their final level at all three corners, and they reach 1 % of it only 330 us to 560 us after the
ramp (hand run of the same ramp with en low, low range, code 0, schematic). In the high range they
settle within 31 us. The common mode of A is held by R1 alone (G1 = 0.1 G2) against C1 and C2, which
gives a time constant near 2 / f0, about 100 us to 160 us at code 0 in the low range. The quadrature
squarer gates of the detector follow A. The fix belongs to the network and is not made yet, so
powerup_cycles in the low range depends on how far A is from its level at enable.

Trim pairs set the output conductance at A
------------------------------------------

An operating point at code 0 (tt, en high, schematic) showed 2.07 uS of conductance at each A node
against 3.12 uS for G2. R1 gave 0.38 uS of it, the gain stage 0.23 uS and the two trim pairs 1.36 uS.
The trim pairs were PMOS at L = 0.35 um carrying ten times the R2 current, where drain-induced barrier
lowering gives gds/gm near 0.09. At ff and 70 C the lvt PMOS halves of the network also had only
0.1 V across them, so their conductance rose further and code 0 ran at 22.3 kHz. The trim pairs are
now L = 1 um and carry an eighth of the loop's split on each side, and every network PMOS has its
well on vdd instead of VDDA. The body effect raises the PMOS gate voltage by about 0.2 V, so each
PMOS keeps at least 0.3 V across it (VDDA rises from 0.67 V to 0.87 V at code 0, tt). The output
conductance at A is then 0.08 G2 to 0.10 G2 at tt and fast, and R1 was widened to 0.3 G2.

The two ranges need different gain
----------------------------------

With one K0 for both ranges, the high range either ran away (about 110 mVpp) or did not start,
while the low range settled. The K that a range needs is 1 + G1/G2 (1 + Cy/C2) + C1/C2 (1 - Gc/G2),
and the high range's C1/C2 is set by the drawn high-range caps and the node capacitance, the low
range's mostly by the bank. A gain segment switched in by the range pin first gave each range its own
K0. Once the extracted core was simulated, the high range's in-phase output fell to 0.83 of the
quadrature one, so the high-range C1 and C2 were redrawn (1.9 pF and 1.62 pF) for equal outputs,
which also brought the K it needs to within 0.1 of the low range's. The segment was then removed,
and K0 = 2.75 (11 gain units against the 4 of R2) leaves the settled integrator split at -1 % to
+16 % of its span at every corner and code end (startup bench, extracted core).

Narrow fingers set the DC offset of A
-------------------------------------

With the schematic's finger counts made equal to the layout's, the offset of q at code 128 read
+10 mV to +12 mV at every corner (midband bench, extracted core, and the schematic with the same
finger counts). R1 was two 3.2 um fingers and R2 two 12 um fingers, and the kit's models give the
narrow PMOS finger more current per width, so R1's trip point sat about 10 mV above R2's. R1, R2 and
the gain stage are now built from one 6 um finger (R1 one unit, R2 four, the gain stage eleven), so
their trip points agree, and the offset is -2.4 mV to +0.1 mV (midband, extracted core).

Proportional path took the trim span
------------------------------------

After the trim pairs were cut to an eighth of their current, code 255 in the low range at the fast
corner died and restarted (envelope 99 %). The detector's proportional path puts about 0.5 uA of DC
into the trim diodes against 0.1 uA from the integrator at code 0, so the integrator kept only a
sixth of the trim span. The integrator's steering tail is now four times the trim current. A smaller
integrator capacitor alone then made the envelope ring (5 % to 20 % peak to peak in the high range),
so the proportional mirror was made three times stronger, and the loop settles within 10 to 23 cycles
with an envelope under 0.4 % at every corner.

Compensation and the frequency range
------------------------------------

After the core change the high range ran at 94.5 deg at code 128 with Gc = 0.15 G2, so Gc was cut to
about 0.067 G2, which gives 89.5 to 92.3 deg over six mismatch samples near 200 kHz. The smaller Gc
lowered the high range's code 255 frequency, and the worst code 255 (slow, 70 C) against the worst
code 0 (fast, 0 C) fell to 12.16, below the 12.2 that the coverage rows need. The DAC base went from
11 to 10 units, which gives 26.5 times the code 0 current at code 255, and the caps of both ranges
were scaled to centre code 0 and code 255 on their limits.

DC offset of the quadrature output
----------------------------------

With the trim change the offset of q at code 128 fell from 12 mV to 19 mV to between -6 mV and
+8 mV over corners (midband bench, schematic), and the high range carries most of it. At the operating
point in the high range the compensation inverters' inputs sit 28 mV above the network's trip point,
so their NMOS halves sink 43 nA more than their PMOS halves take from Y. In the low range the trim
sinks take 1.6 % more than the trim pairs give. Over mismatch the offset reaches 37 mV, because the
sink mirrors carry several times the R2 current. A servo of the DC of A to that of Y is the fix that
remains, and the offset rows stay pending until then.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench outside CI at six crossings that the sign-off
corners leave out: ss at 1.7 V and 0 C with nominal passives (ss_cold), ff at 1.7 V and 70 C
(ff_hot_low), ss at 1.7 V and 70 C with low passives, ff at 1.9 V and 0 C with high passives, sf at
1.7 V and 70 C and fs at 1.9 V and 0 C. It copies the configuration and its limits to
``build/crossings`` and adds the corners there. The benches are midband, coverage, replica,
powerup_bias and slicer, and every crossing runs the slicer's mismatch samples as well. The run of
the final design of this change (extracted Wien core, other blocks schematic, 8 minutes on 8 cores)
gave:

- function: met, -50.2 dB at worst (ss with low passives, high range).
- coverage: met, code 0 at most 15.52 kHz and 149.9 kHz, code 255 at least 248.4 kHz and
  2498 kHz.
- replica_phase_margin: met, 70.5 deg at worst; powerup_settling: met, 39.1 us at worst.
- dc_offset_i: met. dc_offset_q: 4.01 mV at sf and 70 C in the high range, just outside 4 mV; the
  other crossings lie between -1.3 mV and +3.9 mV.
- midband_amplitude_i and midband_amplitude_q: missed, 26.7 mVpp and 28.0 mVpp at ff with high
  passives in the low range, where the detector's set point is lowest (see the amplitude rows).
- slicer_edges and slicer_off: met.
- slicer_edges_mismatch: missed at ss_cold only, 22 of 80 samples with too few edges (17 of them at
  one third of the amplitude). Sign-off runs the slicer's mismatch samples at tt alone, so this case
  is not covered there. The cause was an unfinished wake-up, and after the repair described in the
  section on the slicer wake-up every crossing meets all three slicer rows.

An earlier run, before the core was drawn, gave the same slicer result and 29.1 mVpp at fs and 0 C
for the in-phase amplitude at code 128.

Narrow fingers changed the extracted network
--------------------------------------------

The first drawn core split R1 into 0.6 um fingers and R2 into 6 um fingers, four per device, and the
gain stage into 7.2 um fingers. With that core extracted, the midband bench at tt
(``signoff sim signoff/wien_core.toml midband``) gave 159.1 kHz, 42.5 mVpp and -42.7 dB in the low
range, against 153.6 kHz, 35.0 mVpp and -53.0 dB for the schematic without its wire estimates. The
kit's models give a finger another current per width than the single wide device of the schematic.
At the same gate voltage a 0.6 um lvt PMOS at L = 1 um carries 1.75 times the current per width of
a 2.4 um one, and the models change bin at 7 um, so a 6 um finger of the R2 PMOS carries 8 % more
per width than the 24 um device. The conductance of R1 rose by about 70 % and the gain ratio of the
PMOS halves fell by 9 %. Fingers are now as wide as a common-centroid pair allows: 1.2 um for R1, 12 um for R2 and the
trim pairs, 14.4 um for the gain stage, and one 8 um finger per device for the trim sources and
sinks. The low range at tt then ran at 154.9 kHz, 34.7 mVpp and -53.5 dB (extracted).

Two differences remain. The PMOS half of R1 still carries about 1.6 times the current per width of
the schematic's 2.4 um device, because no common-centroid split of that device keeps its width. The
fingers of the gain stage, the trim pairs and the trim sources and sinks together lower code 255 of
the low range, so ``coverage_low_code255`` at slow and 70 C reads 220.9 kHz with the extracted core
(``signoff sim signoff/oveq.toml coverage --corner slow``) against 223.4 kHz on the schematic, with
the limit at 220 kHz. A schematic that names the fingers as the layout draws them would show both.

MIM top plates as met4 sheets
-----------------------------

With a met4 sheet over each MIM, the extraction put 96 fF between Y and A of each half and 152 fF
from A to vss beside the MIM devices, and the high range at tt ran at 1596 kHz (extracted). Magic counts the
met4 over the met3 bottom plate across the whole capm, which in the real structure lies between the
two and is part of the top plate. The top plates are now met4 ladders, rungs 8 um apart over
columns of via3, and the same extraction gives 45 fF from Y to A and 100 fF from A to vss.

First node of a MIM is its top plate
------------------------------------

LVS takes the first node of a ``sky130_fd_pr__cap_mim_m3_1`` instance as its capm top plate (met4
side) and the second as the met3 bottom plate. The C2 lines named A first, which would have put the
bottom plate and its capacitance to the substrate on Y. They now name Y first. In simulation the
order only moves the model's small series resistance from one side of the capacitor to the other.

Start-up overshoot
------------------

With the integrator reset 29 mV above its pair reference, about 0.07 of K above the centre of its
span, and the proportional path adding about as much at zero amplitude, the outputs overshot their
final amplitude by 1.5 to 2.4 times after enable (startup bench, every corner, schematic). The reset
level is now the pair reference itself, and the hold current is twice ihold, so the network rings out
at 0.6 to 0.8 of its final amplitude. The overshoot is then at most 20 %, and both outputs are inside
90 % to 110 % of their final amplitude within 2 to 32 cycles (the slowest is code 255 in the high
range at the fast corner, where the integrator must add 0.13 of K after enable).

Circuit fault under the extracted core
--------------------------------------

The planted circuit fault had been the gain stage wired straight, a patch of the core's schematic.
Once ``signoff/oveq.toml`` gave the core its layout, every bench simulated the extraction of the
drawn core, which the patch does not change, so the fault was no longer caught. The fault now sits in
a block that stays schematic: the gate of the rail DAC's output cascode tied to vdd. The network then
gets no current, and ``midband_amplitude_i`` reads 84 mVpp to 636 mVpp of slow drift instead of a
sine (``signoff sim`` on a patched copy, every corner), which the row fails.

Quadrature phase over mismatch
------------------------------

With the extracted core, the high range's phase near 200 kHz spread from 87.0 deg to 94.1 deg over
20 mismatch samples (sigma about 1.8 deg, quadrature bench, tt). The compensation inverters were
single devices of 0.28 um2 (NMOS) and 1.05 um2 (PMOS), so the Gc of the two halves differed by tens of
percent. Each half is now two parallel pairs of series units, which keeps the unit's trip point and
gives four times the gate area for the same transconductance. The series units carry less current
than the single device did, so the unit was widened until the samples centred on 90 deg: 87.2 deg to
92.6 deg, mean 89.8 deg, sigma 1.3 deg over the 18 samples that gave a figure (two samples of that
run did not settle, see the amplitude detector).

Amplitude loop response to a step of IREF
-----------------------------------------

``make loop-step`` raises IREF by 10 % after 70 cycles, at code 0 and 255 in each range and at each
corner, and plots the envelope to ``doc/iref_step.png`` (extracted core, other blocks schematic).
The step moves the DAC current and the detector's bias together, so the final amplitude moves by
4 % at most (read off the plot), while the envelope first jumps by 10 % to 40 % and then settles within 5 to 15 cycles
with no ringing that lasts.

.. image:: iref_step.png

Slicer wake-up cut short at ss and 0 C
--------------------------------------

At the ss_cold crossing the slicer bench gave no edge at all in its window for 22 of 80 mismatch
samples: 17 at 7 mV (8 at 20 kHz and 9 at 2 MHz, mostly the same samples) and 5 at 22 mV. These
figures are from the slicer bench alone in a scratch copy of the crossings configuration
(``signoff sim`` at ss_cold, ``--samples 20 --at fsig=20e3,2e6 --at amp_mv=7,22``, schematic).

While the slicer is off, y is parked at vss and x leaks to it, so both inverters start from 0 V at
enable. At ss, 1.7 V and 0 C the head current charges x (about 265 fF) at roughly 0.8 V/us, and x
reaches the trip point (0.47 V to 0.50 V) about 0.6 us after enable. The shorts take their gate from
the ramp and stop conducting once the ramp is within a threshold of the trip point, near 1.1 V to
1.3 V at this corner, which the ramp reaches 0.6 us to 0.8 us after enable. In the failing samples
x was still below its trip point when the shorts opened. Hand runs of the failing decks with the
inner nodes saved show sample 9 (20 kHz, 7 mV) with xn at 0.476 V and yn at 0.609 V after
release, while the plus side had settled. Its differential offset at y was -77 mV against a swing of
69 mVpp, and its inverter gain 6.3 against 9 to 12 for samples that had settled. The samples that
fail are those whose head mirror runs slow against the ramp mirror, or whose short has a high
threshold. At tt the supply is higher and the thresholds are lower, which leaves enough time.

A preset now lifts x and y above the trip point at enable. The node kick is precharged to vdd while
the slicer is off and discharged at the full bias current into a 4 um by 4 um MIM, so it falls more
than ten times faster than the ramp. One NMOS follower on each side (0.42/0.15, gate on kick, fed
through a shared 0.42/0.5 PMOS switch on onb) pulls y, and x through the closed short, up to about
kick minus a threshold, and lets go within about 0.1 us. From above the trip point the input device
pulls x and y down strongly, and at ss_cold they settle to within 0.1 mV about 0.4 us after enable,
while the shorts are still fully on. The shorts are now lvt devices, so they conduct down to a lower
ramp voltage. The head current, the ramp and the release are unchanged, so the wake-up time and the
supply current when on (1.0 uA to 1.5 uA at ss_cold, 3.5 uA to 4.6 uA at tt) stay as they were.
The coupling capacitors and the load cap on x are unchanged, and ``slicer_shift`` reads 0.0007 %
to 0.022 % at tt, slow and fast (``signoff sim signoff/oveq.toml slicer_shift --corner
tt,slow,fast``, extracted core).

With the preset, the runs below give no failing sample in any slicer row. The sign-off corners were
run with ``signoff sim signoff/oveq.toml slicer --at fsig=20e3,2e6 --at amp_mv=7,22 --samples 20``
and the crossings with the scratch configuration above, each with 20 mismatch samples at 7 mV and
22 mV and at 20 kHz and 2 MHz (schematic). The original netlist failed only at ss_cold, which the
earlier crossings run and a rerun at tt confirm. Slow and fast were not run with mismatch before
the repair.

.. list-table::
   :header-rows: 1

   * - Corner
     - Failing samples before
     - Failing samples after
     - ``slicer_off`` after (nA)
   * - tt
     - 0 of 80
     - 0 of 80
     - 0.057
   * - slow
     - not run
     - 0 of 80
     - 0.050
   * - fast
     - not run
     - 0 of 80
     - 0.112
   * - ss_cold
     - 22 of 80
     - 0 of 80
     - 0.050
   * - ff_hot_low, ss_passives_low, ff_passives_high, sf_hot, fs_cold
     - 0 of 80 each
     - 0 of 80 each
     - 0.057 to 0.115

The nominal sample passes ``slicer_edges`` at every corner and crossing, before and after. Over
mismatch the off current reaches 1.17 nA (sf_hot), against the 10 nA of ``slicer_off``.

Slicer wake-up time
-------------------

The wake-up time is taken from the rise of ``on`` to the fall of ``hold`` (``wake_us``), after
which every edge in the count window is a sine crossing. The bench also prints the time of the
first clock edge after enable (``edge_us``). At 2 MHz that edge follows the release within 0.1 us
to 0.4 us. At 20 kHz it waits for the next crossing of the sine, about 9.5 us after enable in the
bench. In some samples the clock rises at release itself, when the sine is in its positive half (tt,
20 kHz: 0.80 us), so the search logic must ignore edges before the release time. The table gives
the nominal sample and the range over 20 mismatch samples, from the runs of the previous section.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release, nominal (us)
     - Release over mismatch (us)
     - First edge at 2 MHz over mismatch (us)
   * - tt
     - 0.79
     - 0.65 to 0.93
     - 0.82 to 0.95
   * - slow
     - 2.09
     - 1.60 to 2.63
     - 1.95 to 2.92
   * - fast
     - 0.37
     - 0.32 to 0.42
     - 0.34 to 0.43
   * - ss_cold
     - 1.85
     - 1.41 to 2.32
     - 1.49 to 2.48
   * - ff_hot_low
     - 0.71
     - 0.59 to 0.83
     - 0.81 to 0.88
   * - ss_passives_low
     - 1.02
     - 0.83 to 1.20
     - 0.87 to 1.41
   * - ff_passives_high
     - 0.59
     - 0.49 to 0.68
     - 0.51 to 0.86
   * - sf_hot
     - 1.02
     - 0.83 to 1.20
     - 0.87 to 1.39
   * - fs_cold
     - 0.58
     - 0.48 to 0.66
     - 0.51 to 0.87

The slow corner has the longest wake-up, 2.63 us, because its high cap corner enlarges the ramp
capacitor. The first edge at 2 MHz then comes up to 2.92 us after enable, close to the 3.1 us at
which the bench opens its count window.

Head current and lvt shorts alone
---------------------------------

Before the preset, the same ss_cold run at 7 mV (40 samples) was repeated with stronger heads and
lvt shorts. Twice the head width left 11 samples failing, twice the head width with lvt shorts left
2, and three times the head width with lvt shorts left 1 (sample 1 at 2 MHz). Charging x from 0 V
by the head current still races the ramp, and the mismatch of the 0.42 um mirror devices decides
the race, so the head was left at its old size.

Slicer with y parked at vdd
---------------------------

Parking y at vdd while off, with a PMOS in place of each park NMOS, also lets the inverters settle
from above, and they settled within 0.2 us. The same ss_cold run at 7 mV still failed 1 of 40
samples, with differential offsets at y up to 166 mV. At enable x then falls from about 1.4 V to the
trip point, which pulls A down by about 9 mV in the bench (500 kohm and 10 pF at 20 kHz). A is still
recovering when the shorts open, and the inverter gain of 25 to 45 at the settled trip point turns
that common-mode step at x into large offsets at y. With the preset, x ends 0.5 V above where it
starts, as in the old wake-up, so the step on A is no larger than before.

Detector referenced to IREF and a poly resistor
-----------------------------------------------

This is the third attempt at the amplitude rows, after the long-channel integrator mirror and the
matched proportional reference chain above, and after a matched-unit detector with a larger excess
whose set point followed nUT over the preamplifier gain (51 mVpp to 59 mVpp at the fast corner,
detector testbench, schematic). That detector and this one are kept on local branches and are not part of
the design.

The set point of any detector whose weak-inversion squarers see a preamplifier gain times the
output moves with nUT and with that gain, so this cut ties it to IREF times a res_high_po resistor.
Each input pair is AC-coupled and degenerated by 325 kohm, so it turns the input into a current of
about v / R. A weak-inversion translinear cell per output takes the sum sqrt(j^2 + 4 Ib^2) with Ib
from a code-independent copy of IREF (a new output of ``bias_dac``), and the error against five
units of the same copy drives err and the proportional pair through DAC-scaled tails.

Runs of the whole circuit (``signoff sim``, extracted Wien core, other blocks schematic) gave:

- amplitude_i and amplitude_q: met at tt, slow and fast, 33.0 mVpp to 43.0 mVpp.
- quadrature: all 40 mismatch samples oscillate, 87.1 deg to 91.5 deg, 194.5 kHz to 205.5 kHz.
- quadrature_amplitude_i: 29.0 mVpp to 43.5 mVpp, one sample of 40 outside.
  quadrature_amplitude_q: 30.7 mVpp to 44.4 mVpp, met.
- function: in-phase THD at code 128 rose to -29.2 dB at worst (fast, low range), against about
  -51 dB with the present detector. The likely cause, not yet confirmed by a run, is ripple at twice
  f0 from the translinear cells, which the proportional path carries into the trim.
- midband at slow, high range: the envelope still moved by 5.4 % over the last 20 cycles, so the
  tone measurement gave no figure.
- powerup_cycles: 55 cycles at fast, code 0, low range (limit 40).

The cut was not merged, because it trades the amplitude rows for the THD, settling and power-up
rows. The amplitude rows stay open with the figures of the present detector. A filter of the
proportional path at twice f0 and a faster start of the IREF copy are the next steps for this
detector.

Search logic: slow trial codes taken as silent
----------------------------------------------

In the first cut of ``oveq_ctrl`` the acknowledge of a window came from a third slicer flip-flop,
so a close took up to three slicer periods against the timeout of 64 reference cycles. A slicer
slower than about f_ref / 21 sometimes timed out, and one slower than f_ref / 31 always did, so
with a target of 2.5 times f(255) in the low range every window at code 128 was taken as silent and
done never rose (logic bench, and the search testbench of the model bench at 600 kHz). The
resynchronised request now returns as the acknowledge and the count stops on the same edge, so a
close takes at most two slicer periods. Targets of 2.5 and 3 times f(255) now end at code 255. A
target of 4 times f(255) still never ends, far outside both ranges.

Search logic: decision on a window cut short
--------------------------------------------

Only the first decision waited for two agreeing counts. With the model silent for three windows at
code 64 and the oscillation back 900 cycles into the next window, that window counted 151 against
268, and the search ended at code 64 against the nearest code 61 (4.6 %, logic bench). Every
decision that follows a silent window now waits for two successive counts within one of each
other, as the first decision does.

Search logic: reset test that never saw en fall
-----------------------------------------------

The reset test gave en its low value in the declaration, which is no event in Icarus, so no
flip-flop saw en fall. While en was low, code_dac and done read x, and the slicer-domain reset went
from x to 1 at the first slicer edges after release without being 0, so the window count stayed x
until the first window overwrote it. The test judged the outputs only after release, so it passed.
The logic itself asserts both resets from en without a clock and releases the slicer-domain reset
on two slicer edges, which is what silicon does while the slicer clock is silent. The test now
drives en low at time zero with a nonblocking assignment, judges every output at every reference
edge from the first, requires the six slicer-domain registers to read 0 at every reference edge
while en is low, and drops en a second time while the slicer domain counts (count 9), so its clock
stops with the slicer. The RTL and the synthesised netlist give no unknown output and no failure
(``signoff sim signoff/oveq.toml logic --corner tt``). A scratch copy whose slicer-domain
synchroniser is reset only on a slicer edge fails all six registers at the first reference edge.

Top level: Icarus through d_cosim runs once
-------------------------------------------

The search logic first joined the top level as an Icarus model in ``d_cosim``. A second ``tran`` in
the same ngspice session found no ports in the model ("mismatched XSPICE/co-simulator input counts:
12/0") and held every output at 0, which breaks the benches that search a code over several runs.
The logic is now compiled by Verilator (``ngspice vlnggen``, ``make cosim``) behind a wrapper with
one input and one output vector, and reruns correctly.

Top level: d_cosim outputs before the first input event
-------------------------------------------------------

The cosimulated logic drives its outputs only after the first change of one of its inputs, and not
in the operating point, so a bench with a solved operating point and static pins starts with the
DAC at code 0 and moves to its code at the first input edge, after which the bias has to settle
again. The benches therefore drive ``oveq_analog``, the analog part of the top level, with the code
on its DAC inputs and the slicer gate from the bench. The ``powerup`` bench ramps every pin from
0 V with no operating point, so the logic sees its inputs change during the ramp, and runs the
whole top level with the logic. At code 255 in the low range it gives 292.2 kHz and 2 cycles to the
final amplitude (``signoff sim signoff/oveq.toml powerup --corner tt --at code=255 --at
range_hi=0``, extracted core), the frequency of code 255 in the other benches.

Model fit with a fixed base
---------------------------

With the law's base held at the DAC's 10 units, the fit through codes 0, 64 and 255 missed the
check codes by up to 2.67 % at tt (limit 3), 2.58 % at slow and 2.63 % at fast (``model`` bench,
extracted core), because the measured f / (10 + code) falls more slowly than the law gives. The
effective base is now fitted per range together with F and c, exactly through the three fitting
codes. It comes out near 11.2 units at tt, and the worst check error falls to 1.72 %.

Model bench: envelope and slicer runs
-------------------------------------

The first envelope fit of the start-up run gave a start of -4904 and a time constant of 0.05
cycles at slow, because the start-up finishes in one or two cycles and then overshoots by 6 % (tt)
to 16 % (slow). The fit now takes least squares over the 60 cycles before the final window with the
start held between 0 and 1, so at slow it reads a start of 0. In the slicer run of the same bench,
``.meas`` lines together with a ``.control`` run printed every measure twice and the second pass
read "failed". The measures are now taken with ``meas`` inside the control section.

Planted circuit fault absorbed by the fit
-----------------------------------------

With the law's base still held at 10 units, bit 5 of the rail DAC drawn with half its units lowered
the model's check error from 2.67 % to 2.07 % at tt (``model`` bench on a patched copy), because it
moves code 255, a fitting code, and c absorbed it. Bit 4 with the units of bit 3 leaves codes 0 and
64 as they are and moves check code 16, where the model then missed by 41.6 % in the same kind of
run (``dac_bit4_half``). With the base fitted as well, the full runs of ``signoff run`` still catch
it on model_agreement. With the check codes of the next section the same fault moves code 85 (bits
0, 2, 4 and 6), and the model misses the transistors there by 8.07 % in the low range and 8.23 % in
the high range, against 1.90 % without the fault (``model`` bench at tt on a patched copy and on the
clean netlist, extracted core).

Check codes blind to the low DAC bits
-------------------------------------

The model was checked at codes 16, 128 and 224, which set bits 4 to 7 only. A fault in bits 0 to 3
moves no check code and only shifts code 255 a little, which the fit absorbs. On the model's own
law (F 290 kHz, c 0.3, base 10), bit 3 with no units leaves the worst check code 2.24 % off and
bit 2 1.11 %, both inside the 3 % of model_agreement, while the model would miss the transistors
at code 8 by 80 %. The check codes are now 15, 85 and 170, which between them set every bit. On the same
law an open bit now moves a check code by 4.15 % (bit 0) to 114 % (bit 7), which
``test_open_dac_bit_misses_a_check_code`` asserts for each bit.

With the new codes the clean netlist gives these worst check errors (``model`` bench, extracted
core, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - model_agreement (limit 3 %)
     - Worst check code
   * - tt
     - 1.90 %
     - 15, low range
   * - slow
     - 1.75 %
     - 15, low range
   * - fast
     - 1.99 %
     - 15, low range

At every corner the worst check code is 15, the one nearest the fitting code 0, and the fit misses
it by 1.50 % to 1.99 % in the two ranges.

Search frequency taken from the law
-----------------------------------

The search row read the model's frequency at the final code from the law itself
(``model.frequency(range_hi, code)``), so it judged the code that the logic chose but never the
oscillator output that the code gave. A model whose output did not follow its code would have
passed. The search testbench now records vi for 64 target cycles after done, and the bench measures
the mean period between the first and last rising crossings of that record, with at least 32 whole
cycles required. The model holds vi for a sixteenth of a cycle at a time, so every cycle crosses the
level at the same step, and the measured frequency matches the law to within 1e-8 at tt. The
testbench also prints every figure that the model holds, and the bench compares them with the fit,
so a plusarg that never reaches the model stops the bench. The search row reads 3.15 % at tt, 2.81 % at slow and
3.35 % at fast, each time set by a target midway between two codes near 20 kHz or 200 kHz.

Slicer threshold fixed at 5 mVpp
--------------------------------

The model gave slicer edges only once the envelope of vi reached 5 mVpp, a figure with no run
behind it. The bench now drives the slicer alone (source and node capacitance as in the slicer
bench) with a sine that grows by 2^(1/8) a cycle over 13 octaves up to 22 mV peak on each side,
at 20 kHz and at 2 MHz. The threshold is the peak-to-peak of A+ - A- in the first cycle from which
every cycle up to the end of the ramp gives exactly one clock edge, which resolves it to 9 %. The
higher of the two thresholds is used and scaled into vi by the ratio of the final amplitudes of vi
and A+ - A- in the start-up run of the same bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - A+ - A- at 20 kHz (mVpp)
     - A+ - A- at 2 MHz (mVpp)
     - Threshold in vi (mVpp)
   * - tt
     - 1.317
     - 0.604
     - 0.560
   * - slow
     - 2.414
     - 1.707
     - 1.027
   * - fast
     - 0.392
     - 0.466
     - 0.199

Every ramp went from no edges at all to one edge a cycle with no broken cycle in between. The
fitted threshold lies five to twenty-five times below the old figure. The model's envelope passes
both at its first step after enable, a sixteenth of a cycle, at every corner (9.0 mVpp at tt and
9.5 mVpp at slow, where the start-up run fits a start of 0), so the search runs as it did with the
fixed figure.

Slicer input saved in every frequency run
-----------------------------------------

The first cut of the threshold fit added ``let va = v(q_p)-v(xdut.an)`` to every oscillator deck of
the model bench, but only the start-up run saves those nodes, so ngspice stopped the frequency runs
with ``RHS "v(q_p)-v(xdut.an)" invalid``. The vector is now defined in the start-up deck alone.

Second harmonic from the proportional path
------------------------------------------

The THD of the detector referenced to IREF and a poly resistor (section above) was a second
harmonic. A hand run of the midband deck at tt, low range, code 128 (extracted Wien core, other
blocks schematic) with the detector's inner nodes saved gave HD2 at -30.0 dB and HD3 at -44.4 dB.
The ripple sat at f0, not at twice f0. ``dsum`` less ``dref`` carried 30.3 mV at f0, 6.6 mV at 2 f0
and 1.3 mV at 4 f0, and the two trim nodes differed by 9.8 mV at f0 around a DC difference of 5.3
mV. With the proportional pair's input tied to ``dref`` in a copy of the same deck, the trim ripple
fell to 0.04 mV and the THD to -48.0 dB, so the proportional path carried all of it.

Each squaring cell is even in j only while j has no DC. The servo left x 3.3 mV below mid, so the
NMOS half of each cell carried 48.8 nA on average against 36.4 nA in the PMOS half, and the sum of
the halves kept a term at f0. A servo pair of four times the length and width halved that offset,
but gained only 2 dB on HD2 (same hand run), and the term also follows mismatch. The proportional
path is therefore filtered. Two lvt followers from ``dsum`` and ``dref`` drive a floating 0.76 pF
capacitor, so only their difference is filtered and a supply ramp charges nothing. The follower
current is igm/8 in the high range and igm/80 in the low range, which puts the pole near f0/4 at
every code and costs about 11 deg at the loop crossover of f0/20. The follower shift is about
0.4 V, so the proportional pair moved to lvt devices. In the same hand run the ripple of the filter
output was 6.4 mV and the THD -43.3 dB (-41.5 dB at the fast corner).

The pair's tail still has little headroom at ss and code 255 in the high range (72 mV in a hand run
of the startup deck). A pair four times wider with a quarter of the follower current raised it to
145 mV. That run read 50.4 mVpp over cycles 60 to 80, but it also carried the first servo change of
the next section, which was withdrawn, so the variant was not judged on its own and is not kept.

Servo start after a supply ramp
-------------------------------

The powerup testbench read 57 cycles at fast, code 0, low range with the filter in place. A hand
run of its deck with the detector nodes saved showed the IREF copy settled 20 us after the ramp
began, while the servo level ``cs_i`` was at 0.16 V when en rose at 100 us and reached its final
1.03 V only about 1.1 ms later. The servo capacitor (2 pF) starts at 0 V and is charged by the servo
tail alone, about 1.5 nA at code 0 in the low range. Until then the correction source held x 0.35 V
above mid, the cells read full amplitude and the loop cut the gain until the network died for
about seven cycles.

Each servo capacitor is now held at a replica of its correction source (a PMOS diode as
``xm_ki`` fed with iamp/8) through a PMOS switch while en is low, so the detector has an en
input. Returning the capacitors to the replica diodes instead, with no switch, gave 16 and 29
cycles in the powerup testbench, but the 200 kohm of the diode let the servo cancel part of the
signal above 400 kHz. With 242 kohm transconductor resistors, the amplitude at ss and code 255 in
the high range read 50.8 mVpp that way against 41.7 mVpp with the switch (startup testbench).

Amplitude centring and the integrator share
-------------------------------------------

The third cut spread from 29.0 mVpp to 44.4 mVpp over the mismatch samples, while the fast corner
read 33.3 mVpp at code 128. The transconductor resistors were therefore lengthened from 233 kohm to
255 kohm, which raised the amplitude at code 128 by about 7 % (midband testbench, tt).

At ss and code 255 in the high range the detector wakes up about four cycles after enable, because
the sum node sits far from its working level while the cells carry less than the five units taken
off it. The integrator winds up in that time, the outputs overshoot to about 150 mVpp, and with the
first integrator tail (igm/160) the envelope still crept by 1.4 % over cycles 60 to 80. The tail was
doubled to igm/80, and that case then reaches the 90 % band after 28 cycles with 0.05 % left
in its envelope.

Results of the fourth cut
-------------------------

The figures below come from ``signoff sim`` on the final netlists (extracted Wien core, other
blocks schematic). Each cell holds the worst value over the bench's codes and ranges.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - function (midband THD)
     - -42.7 dB
     - -41.5 dB
     - -41.0 dB
   * - midband_amplitude_i, _q
     - 38.3 to 41.3 mVpp
     - 39.9 to 44.8 mVpp
     - 35.6 to 38.5 mVpp
   * - dc_offset_i, dc_offset_q
     - 1.20 mV
     - 0.74 mV
     - 2.23 mV
   * - startup_cycles
     - 23
     - 28
     - 14
   * - amplitude_i, amplitude_q
     - 39.1 to 42.7 mVpp
     - 40.5 to 45.3 mVpp
     - 35.3 to 42.7 mVpp
   * - amplitude_loop
     - 0.15 %
     - 0.18 %
     - 1.15 %
   * - trim_centred
     - 31.9 %
     - 23.1 %
     - 45.5 %
   * - powerup_cycles
     - 37
     - 30
     - 12
   * - thd_20k, thd_2m
     - -43.0 dB, -45.1 dB
     - -43.9 dB, -43.6 dB
     - -41.4 dB, -49.1 dB
   * - power
     - 0.220 mW
     - 0.216 mW
     - 0.227 mW
   * - comp_loop_gain
     - -1.64 dB
     - -2.22 dB
     - -1.18 dB
   * - replica_phase_margin
     - 71.8 deg
     - 72.5 deg
     - 70.8 deg
   * - powerup_settling
     - 32.7 us
     - 37.4 us
     - 42.7 us

The quadrature testbench (tt, 40 mismatch samples) keeps every sample oscillating. Phase lies between
86.99 deg and 91.05 deg (one sample below 87 deg), frequency between 196.2 kHz and 206.2 kHz, the
in-phase amplitude between 29.3 mVpp and 45.3 mVpp (one sample below 30 mVpp) and the quadrature
amplitude between 31.0 mVpp and 46.2 mVpp. Those two rows stay open. At the crossing of ff, 1.9 V and
0 C with high passives the midband amplitudes read 43.5 mVpp to 45.2 mVpp, and at sf, 1.7 V and 70 C
dc_offset_q reads 4.30 mV in the high range (limit 4 mV).

The powerup testbench at tt, code 0, low range needs 37 cycles of the 40 allowed, because the
oscillation still fades for a few cycles after en before it grows. The likely cause, not confirmed
by a run, is the input coupling, whose corner near f0/20 gives a time constant of about 230 us at
code 0 in the low range, so the coupled gates have not settled when en rises at 100 us.

Slicer shift read during start-up
---------------------------------

With the fourth detector cut the slicer_shift row read 0.43 % at slow, code 255, high range
(limit 0.3 %, full ``signoff run``, extracted core). The bench counted cycles 10 to 25 after
enable, and that start-up now takes up to 28 cycles (startup_cycles at slow), so the window read
the different start-ups with the slicer on and off: the tenth rising crossing moved by 41 ns and the
25th by 18 ns. Counted over cycles 40 to 55 of a 60-cycle run, the same point reads 0.0038 %
(``signoff sim signoff/oveq.toml slicer_shift --corner slow --at code=255 --at range_hi=1``). The
bench now counts over cycles 40 to 55.

Balance plates on Y- and A-
---------------------------

Y+ carries two coupled detector inputs (in-phase and quadrature), Y- and A+ one each and A- none.
Y- and A- were balanced by MIM plates to vss of about the area-equivalent capacitance, which copy
neither the conductance of the bias channel seen through the coupling capacitor nor the bottom plate
and gate behind it. With the four nodes driven by 40 mVpp quadrature sines and the detector alone
(hand run of the detector testbench's circuit, tt, high range, schematic), the load at f0 was:

.. list-table::
   :header-rows: 1

   * - Detector
     - f0
     - Y+ less Y-
     - A+ less A-
   * - plates
     - 200 kHz (code 4)
     - 7.3 fF, 50 nS
     - -1.3 fF, 70 nS
   * - plates
     - 2 MHz (code 137)
     - 2.2 fF, 290 nS
     - -8.1 fF, 381 nS
   * - dummy inputs
     - 200 kHz (code 4)
     - -2.6 fF, -19 nS
     - 9.0 fF, 1.6 nS
   * - dummy inputs
     - 2 MHz (code 137)
     - -1.5 fF, -165 nS
     - 5.6 fF, 52 nS

The plates are replaced by dummy inputs of the working structure on Y- and A-: the same 300 fF
coupling capacitor with its bottom plate on a gate node, the same two-device channel from vb and an
input device of the same size. The dummy gate is a source follower on one unit of iamp/32, with its
well on its source like the working inputs, so it draws about 30 nA. A working input's source
follows its gate through the degeneration (about 0.85 of the gate swing with one side driven), while the
follower's source follows more closely, so the dummy on A- shows up to 9 fF less than the quadrature
input on A+. The conductance of A- now matches that of A+, and the conductance difference on Y
falls to less than half.

Detector set point over mismatch
--------------------------------

The quadrature testbench (tt, 20 mismatch samples in each range, extracted Wien core) gave an
in-phase amplitude of 29.3 mVpp in one sample against the 30 mVpp limit and a quadrature amplitude
of up to 46.2 mVpp. The in-phase and quadrature amplitudes of a sample moved together (standard
deviation 3.9 mVpp of their mean, 1.5 mVpp of their difference), and the same samples were low or
high in both ranges, so the spread came from the set point and not from a split between the
channels. The detector testbench alone over 20 samples (``signoff sim signoff/oveq.toml detector
--corner tt --schematic --samples 20``) put the set point between 30.0 mVpp and 51.9 mVpp (standard
deviation 5.0 mVpp).

The kit gives the lvt PMOS a threshold mismatch of 10.9 mV um against 3.4 mV um for the standard
NMOS, and every current in the cells and the comparison is in weak inversion, where 1 mV is 3 % of
current. The largest terms were the lvt PMOS halves of the squaring cells and their reference
(12 um2), the comparison diodes ``xm_dsd`` and ``xm_drd`` (4 um2) and the integrator pair (1 um2),
whose offset shifts dsum against dref and so the set point of both outputs. These are now 32/1.5,
8/2 and 4/4, with W/L kept where the operating point depends on it. The input pairs are 16/2 in
place of 8/1 and the degeneration resistors 1 um wide at the same 280 kohm. The larger input gates
lower the coupling ratio from 0.89 to 0.86 at 200 kHz, which the other changes offset, and the
detector testbench reads the same set point as before (39.7 mVpp, tt, schematic).

The same detector testbench over 20 samples then puts the set point between 36.2 mVpp and 45.3 mVpp
(standard deviation 2.7 mVpp). Its channel balance (each output alone at the power of both, read as
amplitude) did not improve, with a standard deviation of 3.2 mVpp against 2.5 mVpp before. The
quadrature testbench gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Low range, before
     - Low range, after
     - High range, before
     - High range, after
   * - in-phase amplitude (mVpp)
     - 29.3 to 43.4
     - 31.5 to 44.7
     - 30.9 to 45.3
     - 32.9 to 45.5
   * - quadrature amplitude (mVpp)
     - 31.6 to 46.2
     - 33.1 to 46.1
     - 31.0 to 45.4
     - 33.0 to 45.0
   * - phase, mean (min to max) (deg)
     - 88.32 (87.37 to 89.05)
     - 88.33 (87.35 to 89.06)
     - 89.18 (86.99 to 91.05)
     - 89.22 (87.10 to 91.15)
   * - DC offset of q (mV)
     - -29.6 to 22.7
     - -29.8 to 22.8
     - -15.0 to 12.8
     - -15.2 to 12.8

Both amplitude rows are met, but the lowest in-phase sample (31.5 mVpp) is still within 2 mVpp of
its limit. The common spread in the quadrature testbench fell only from 3.9 mVpp to 3.3 mVpp
(standard deviation), much less than the detector's own, so most of what remains comes from the
circuit around the detector. The sum mirror ``xm_ssd`` and ``xm_ssm`` (lvt, 8 um2) still carries a
large share of the detector's own spread, but it sets the speed of the proportional path and was
left as it is.

Larger cell devices slowed the detector
---------------------------------------

Three of the first sizes for matching changed the detector's response and were withdrawn. Figures
are from the detector testbench (tt, schematic) unless stated.

- PMOS-half mirrors of 32/4 in place of 16/2 raised the set point from 39.7 mVpp to 47.9 mVpp at
  code 172 in the low range (176 kHz), and to 41.6 mVpp against 40.3 mVpp at code 0. The mirror
  diodes carry about one unit, and four times the gate puts their pole near the oscillation
  frequency.
- Cell NMOS devices of 32 um2 (8/4 or 16/2) raised the set point at code 255 in the high range
  (3 MHz) from 43.1 mVpp to 48.0 mVpp (16/2) and 48.4 mVpp (8/4), and 4/4 and 6/3 gave 46.3 mVpp
  and 46.0 mVpp. In the startup testbench at the slow corner, code 255, high range (extracted core)
  the outputs then settled between 50.4 mVpp and 54.9 mVpp. The cell NMOS stays at 4/2.
- Integrator mirrors of 4/16 in place of 2/8 gave a limit cycle in the same startup case, with an
  envelope of 15.8 % and 62 cycles to settle.

Quadrature phase in both ranges
-------------------------------

The low range had no compensation, so the lag of the capacitance on Y stayed in its phase (mean
88.32 deg over 20 samples, quadrature testbench, tt, extracted core). A segment of one long device
of each type a half now drives Y from the sense outputs in the low range only. Its first cut (NMOS
0.5/1.42, PMOS 0.5/3) gave a mean of 91.14 deg on the same testbench, and its NMOS was stronger than its
PMOS at the level of the sense outputs, so it pulled Y down: the in-phase to quadrature DC offset at
code 128 in the low range read +2.39 mV with the segment and -0.97 mV without it (midband testbench,
tt, schematic). The lengths now set both its share and its balance (NMOS 0.5/4.3, PMOS 0.5/3), and
dc_offset_q reads 1.4 mV to 1.8 mV in the low range over the corners (full run at commit 1413cc1,
extracted core).

The high-range spread was first taken to come from mismatch of the compensation units. A run with
the compensation switched off (quadrature testbench, tt, high range, 20 samples, schematic) gave a
standard deviation of 0.58 deg against 0.79 deg with it on, so the compensation path adds about as
much as the rest of the network. Units of four times the NMOS area and twice the PMOS area, at twice
the channel length, left the spread where it was (0.94 deg against 0.98 deg, extracted core), let
the phase move from 92.0 deg at the slow corner to 88.5 deg at the fast corner (quadrature testbench
without samples, extracted core), because the longer units no longer track the network's own
devices, and raised comp_loop_gain to +1.7 dB (comp_loop testbench, slow, code 255, extracted core,
limit -1 dB). Scratch copies, each against the copy it came from with the same 20 seeds (high range,
tt), gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Netlist
     - Standard deviation
   * - compensation units at four times their area
     - schematic
     - 1.71 deg against 1.31 deg
   * - sense inputs of the detector at four times their area
     - schematic
     - 1.11 deg against 1.31 deg
   * - sense inputs of the detector at four times their area
     - extracted core
     - 1.47 deg against 1.05 deg
   * - sense loads at four times their area
     - extracted core
     - 1.38 deg against 1.05 deg
   * - sense loads as stacks of four units
     - schematic
     - 1.00 deg against 1.00 deg
   * - compensation as stacks of sixteen units at the network's lengths
     - schematic
     - 0.88 deg against 1.00 deg

No single group of devices carries the spread. Over every set of 20 high-range samples the phase
follows the ratio of the quadrature to the in-phase amplitude (correlation -0.64 to -0.72 over three
such sets, extracted core and schematic), that is, the ratio of G1 to G2 of the network. That cause
is not repaired here.

With the units back at the network's lengths (NMOS at L = 0.35 um, PMOS at 1 um) the corners agreed
within 1.1 deg, but the gain needed to centre the phase took comp_loop_gain to -0.46 dB at the fast
corner (quadrature and comp_loop testbenches, extracted core). The common-mode loop is the
compensation, the gain stage and the sense outputs, and only the difference of the two sense outputs
is wanted. Each sense output is now loaded by a diode of three quarters of its former load and by a
cross-coupled device of one quarter, from the other output. The difference sees the former load and
the common mode twice that, so the loop gain fell by about 6 dB (-6.5 dB to -7.5 dB at tt, slow and
fast, both code ends) and the phase over the corners lies between 89.8 and 90.3 deg in both ranges
(comp_loop and quadrature testbenches, extracted core). The phase is flat over the high range at tt:
90.39 deg at code 0 and 90.14 deg at code 64 (midband testbench, extracted core, before the last
width change of the compensation).

After the detector repair and that width change (compensation NMOS 1.28/0.35, PMOS 1.71/1), the
quadrature testbench (tt, 20 samples in each range, extracted core) gives:

.. list-table::
   :header-rows: 1

   * - Range
     - Mean
     - Standard deviation
     - Samples
   * - low
     - 90.22 deg
     - 0.28 deg
     - 89.64 to 90.82 deg
   * - high
     - 90.04 deg
     - 1.02 deg
     - 88.68 to 92.66 deg

Both means lie within 0.5 deg of 90 deg. The DC balance of the compensation and the larger low-range
capacitors followed (next sections). The full run at commit 1413cc1 gives 90.29 deg (sd 0.27 deg,
89.70 to 90.87 deg) in the low range and 90.15 deg (sd 1.01 deg, 88.82 to 92.67 deg) in the high
range, and 89.89 to 90.38 deg over tt, slow and fast. One high-range sample lies above 92 deg, so
the aim of every sample within 88 to 92 deg is missed by 0.67 deg, while the quadrature row (87 to
93 deg) is met. The repair that would narrow the spread is less capacitance on Y, because the
compensation then has less to cancel. The gain stage and the trim pairs carry most of it, and both
share the network's finger and channel length, so shortening them moves the gain ratio and the
output conductance at A over the corners. That change is left for a later revision of the core.

Low-range compensation moved the frequency plan
-----------------------------------------------

The first full run with the low-range segment missed coverage_low_code0: 19.02 kHz at fast, code 0,
0 C (limit 18 kHz, extracted core). The segment's current into Y follows A minus Y, so it acts as a
conductance across C2 and raises the low-range frequency by about 6 % at every code. With the
segment switched off the same case reads 17.32 kHz, against 18.92 kHz with it (coverage testbench,
fast, code 0, low range, 0 C, schematic). The low-range bank capacitors are now 9 % larger (C1 bank
21.7 pF, C2 bank 16.6 pF), which puts both code ends at about the same margin: code 0 reads at most
17.53 kHz and code 255 at least 228.1 kHz over tt, slow and fast at 0 C and 70 C (coverage
testbench, extracted core). The low-range phase at tt, slow and fast stays between 89.96 and 90.38
deg (quadrature testbench without samples, extracted core).

Corner crossings after the quadrature repairs
---------------------------------------------

``make crossings`` was run twice on the repaired design (extracted core, other blocks schematic, 8
cores), the second time at commit 7c0b23d, before the detector's start-up preset, which acts only
while en is low. The first run met every row but one: dc_offset_q read -4.32 mV at fs, 1.9 V, 0 C in
the high range, while the case that had missed before (sf, 1.7 V, 70 C, high range) had fallen from
4.30 mV to 2.10 mV. The common-mode load of the sense outputs halves their DC gain from an input
offset, so the sense outputs now settle about half as far above the network's trip point, and the
compensation PMOS, which had been widened for the old level, pushed Y up by about 2.4 mV at every
corner. The skewed corners move the trip point of the compensation against that of the sense load by
about 3.2 mV either way. The compensation's N to P balance is now set for no DC at tt (NMOS
1.36/0.35, PMOS 1.55/1), which gives +3.35 mV at sf and -3.10 mV at fs (midband testbench, crossing
configuration, high range). The second run gave:

- function: met, -40.6 dB at worst (fs, 1.9 V, 0 C, low range).
- midband_amplitude_i and midband_amplitude_q: met, 36.2 mVpp to 44.0 mVpp.
- dc_offset_i: met. dc_offset_q: met, -3.10 mV to +3.35 mV.
- coverage: met, code 0 at most 15.52 kHz and 159.8 kHz, code 255 at least 246.3 kHz and
  2543 kHz.
- replica_phase_margin: met, 70.75 deg at worst; powerup_settling: met, 39.5 us at worst.
- slicer_edges, slicer_edges_mismatch (480 samples) and slicer_off: met.

Amplitude loop step and start-up overshoot
------------------------------------------

``make loop-step`` (extracted core, tt, slow and fast, code 0 and 255 in each range) shows the final
amplitude moving by +5.3 % to +7.7 % for the 10 % step of IREF, because the detector's set point
follows IREF. The envelope overshoots by 7 % to 24 % of the level before the step and is back within
2 % of its final value 8 to 26 cycles after the step, with no ringing that lasts. These figures are
read from the envelopes that ``python/plot_step.py`` draws.

The first loop-step run of the repaired design showed the start-up from enable overshooting its
final amplitude by up to 3.95 times (slow, code 255, high range) and 3.50 times at tt with code 255
in the high range. The startup testbench at tt, code 255, high range gave 2.96 times on the design
before the quadrature repairs, so the overshoot came from an earlier detector cut, not from those
repairs. The limit of 20 % that the corner repairs had reached no longer held, while startup_cycles
and powerup_cycles were met, because they count only the cycles until both outputs stay within 10 %
of their final amplitude.

A hand run of that startup case with the detector's nodes saved showed the cause. In the first cycle
after enable the outputs were already at their final amplitude (42.7 mVpp), but dsum lay 221 mV
below dref, as it had while en was low, and the proportional path drove the trim to its top. The
outputs reached 153.6 mVpp two cycles later. While en is low the cells see no signal and give four
units of current against the five of the set point, so the sum diode carried no current and sum sat
at 1.72 V against its working 1.46 V. It then took two to three cycles to come back. Three attempts
were made on that case (tt, code 255, high range, extracted core). The peak against the final
amplitude is taken from the envelope of both outputs (the root mean square of their peak-to-peak
amplitudes, cycle by cycle) of the startup testbench:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak against final amplitude
   * - none
     - 3.50
   * - proportional filter shorted while en is low
     - no change (in-phase peak-to-peak 155.6 mVpp against 153.6 mVpp in the hand run), because the
       filter follows dsum again within the first cycle
   * - dsum held on dref while en is low
     - 2.40
   * - as above, with two units of current sunk from sum while en is low
     - 1.53

The last two are kept. At tt, slow and fast with both code ends and ranges the startup testbench now
gives 1.00 to 1.55 times (1.53 at tt, 1.55 at slow, both at code 255 in the high range), and the
outputs start at 0.62 to 0.97 of their final amplitude. The rest of the overshoot is the loop's
answer to that low start through the proportional path, and ``signoff/pending`` keeps it with this
figure. startup_cycles reads at most 22 cycles and powerup_cycles 36 cycles.

Slicer held off by a DC offset between A+ and A-
------------------------------------------------

A mismatch sample of the analog part (every block as transistors, extracted core, tt, low range,
code 128, slicer gated on 40 cycles after enable) sat with A+ - A- 42.8 mV off at DC against a
43 mV peak, and the slicer gave 1 rising edge in 13 cycles. That sample does not occur among the
project's seeds. The ``slicer_inplace`` testbench, which counts slicer edges against cycles of
A+ - A- on the running oscillator in that set-up (wake-up solved in steps of 1 ns to 5 ns), gave
one edge a cycle in all 60 of its samples before the repair: the DC of A+ - A- lies between
-28.6 mV and +17.7 mV at low-range codes 128 and 5 and between -16.7 mV and +9.0 mV at high-range
code 128, against peaks of 38 mV to 50 mV. The slicer testbench with A+ and A- 60 mV apart at DC
(``offset_mv``), beyond the 44 mV peak of their difference, and its count window opened 100 us
after enable, gave no edge at tt and slow at 20 kHz and 2 MHz, and lost 4 of 10 edges at fast and
2 MHz (schematic).

The cause is the coupling. While the shorts are closed, half of each coupling capacitor sits on the
opposite A node, so the charge held at release carries no sample of the sine. Once that half
returns to its own node, xp - xn equals the auto-zeroed difference of the trip points plus the
capacitive fraction (0.38) of A+ - A-, DC included. A network offset larger than the peak leaves
both inverters on one side of their trip points. Nothing pulled x back: the open short leaks so
little that x keeps its level for seconds, except at 70 C, where its leakage let the fast corner
recover at 20 kHz.

Each side now has an offset servo, a follower of tens of pA from y back to x (an NMOS pair of 1/2
with a PMOS mirror of 1.5/2 and a 0.42/16 tail, biased from the slicer's own bias branch through two
mirror steps of 88 nA and 2.4 nA at tt). While y swings, the pair is saturated, so x moves at the
tail current over its capacitance (0.1 mV/us to 0.3 mV/us) toward the level at which y spends half of
each cycle above x, which is the inverter's trip point in the mean. The tail carries 74 pA at tt,
63 pA at slow and 94 pA at fast (operating point of the slicer with on high, schematic).

Three cuts failed before the kept one:

- A tail of 0.49 nA (tt) followed the sine itself. x kept 4.5 mVpp of its 17.8 mVpp at 20 kHz and
  22 mV (hand run of a copy of the slicer testbench, tt).
- With a 74 pA tail and pair and mirror of 0.42/1, the sign-off corners were met, but at the
  ss, 1.7 V, 0 C crossing one of 20 samples at 7 mV and 20 kHz gave 1 edge in 10 cycles
  (``make crossings``, schematic). In a hand run of that sample y+ sat about 40 mV above x+ on
  average: the servo holds y - x at its own offset, which reaches y whole, and the kit's
  mismatch gives pair and mirror of 0.42/1 an offset of 15 mV (sd), against a swing of y of
  80 mVpp at that corner and amplitude.
- Pair and mirror at 2/2 and 3/4 (2.4 mV sd) met that case, but their mirror gate, charged by tens of
  pA, then took over 100 us to settle after enable, so with A+ and A- 60 mV apart 11 of 40 samples at
  ss, 1.7 V, 0 C and 2 MHz had not recovered when the window opened.

The kept sizes (pair 1/2, mirror 1.5/2, 5.8 mV sd) meet both. After the repair (``signoff sim`` of
the slicer testbench, schematic):

- slicer_edges, slicer_edges_mismatch, slicer_edges_offset and slicer_edges_offset_mismatch are met
  at tt, slow and fast, each with 20 mismatch samples at every condition of its row (240 samples of
  each mismatch row). With A+ 60 mV above A- at 2 MHz the first edge comes 43 us (tt), 72 us (slow)
  and 25 us (fast) after enable, and at most 78 us over the samples at slow.
- The wake-up takes 0.81 us at tt, 2.13 us at slow and 0.38 us at fast, against 0.79 us, 2.06 us and
  0.38 us before. The supply current when on is 3.9 uA to 4.3 uA at tt, and slicer_off reads
  0.068 nA at tt, 0.059 nA at slow and 0.126 nA at fast (0.70 nA at most over the samples at fast).
- At the six crossings of ``make crossings`` (the slicer testbench through the crossing
  configuration, 20 samples at every condition of each row) every slicer row is met: 480 samples of
  slicer_edges_mismatch and 480 of slicer_edges_offset_mismatch, and slicer_off reads 0.127 nA at
  most (nominal).
- In the full ``signoff run`` at commit b0680fd (extracted core) slicer_inplace_low and
  slicer_inplace_high count every cycle in all 60 samples, with A+ - A- between -27.9 mV and
  +17.6 mV at DC in the low range and between -16.8 mV and +9.4 mV in the high range, at most 0.67
  of its peak. slicer_shift reads -0.0011 % to +0.070 % at tt, slow and fast, against -0.0055 % to
  +0.016 % before, because the servo's conductance reaches A through the coupling capacitor. The
  model bench gives search 2.79 % to 3.33 % and model_agreement 1.76 % to 2.02 %, with the slicer
  threshold fitted on the repaired slicer.

The slicer testbench's maximum step (a two-hundredth of the period, 250 ns at 20 kHz) did not solve
the wake-up, which takes 0.4 us to 2.6 us. Every testbench that enables the slicer now carries a
source with breakpoints every 10 ns for 4.5 us from enable, which holds the step between 1 ns and
5 ns through the wake-up.

``make crossings`` now runs the slicer testbench at each row's own conditions. It had forced 7 mV
on every row, so the offset rows also ran with A+ and A- 60 mV apart against a 14 mV peak. With the
first servo (pair and mirror of 0.42/1) that case recovered within 100 us at tt, slow and fast
(nominal), but not in most samples at ss, 1.7 V, 70 C with low passives and 2 MHz. It lies beyond
the rows, was not run on the kept sizes, and is not held to them.

The slicer testbench also lets no step exceed 50 ns. At ss, 1.7 V, 70 C with low passives, 7 mV and
20 kHz, one sample counted 11 edges in 10 cycles, because at a 250 ns step the clock dipped for one
point into the counter's band while the decision crossed slowly. A hand run of that deck with the
step held to 20 ns or 50 ns counts 10.

Servo preset too weak after a supply ramp
-----------------------------------------

After the documented power-up (10 us ramp from 0 V with no operating point, en raised at 100 us,
whole top level with the logic, code 0) the low-range start rang out of the hold offset, died to
0.0003 % of its final amplitude at tt and 0.0026 % at slow, and grew back only from the simulator's
residue (``envelope_min_pct`` of the powerup testbench, extracted core). powerup_cycles still read
at most 36 cycles, because it counts only the cycles until both outputs stay within 10 % of their
final amplitude.

A hand run of the powerup_bias testbench at tt, code 0, low range (en held low, extracted core) with
the detector's servo nodes saved gave cs_i at 0.204 V at 100 us against the 0.812 V of its replica
cs_ref_i, and 0.437 V at 300 us (0.219 V against 0.662 V at slow). The preset switch was a PMOS of
0.42/1 with its gate on en and its body on vdd, so at those levels its body sat 1 V above its
source and it passed only a few nA into the 2 pF capacitor. At enable the correction sources then
held x far from mid, the cells read a large amplitude, and the loop cut the gain until the network
had nearly died. powerup_settling had watched VDDA, the DAC current and the bias outputs, all of
which settle within 42 us, but not the servo levels, which took up to 299 us to settle to 1 %.

Each preset switch is now a transmission gate: an lvt NMOS of 0.42/0.5 with its gate on the
detector's inverted en joins the PMOS. In the same hand run cs_i meets its replica within 0.1 mV by
100 us at tt, slow and fast, and at code 0 in the low range the servo levels settle within 12 us
(tt) to 16 us (fast). After the repair (``signoff sim``, extracted core):

- powerup_bias at tt, slow and fast, both ranges and code ends: the last of VDDA, the DAC current,
  the bias outputs and the servo levels settles within 62.3 us (slow, code 0, high range, where
  cs_ref_q itself follows the q servo's input until then), against the 70 us of powerup_settling.
- powerup at tt, slow and fast, both ranges at code 0: envelope_min_pct reads 29.8 % to 57.7 %,
  powerup_cycles 5 to 20 cycles, and the peak of the envelope (the root mean square of both
  peak-to-peak amplitudes, cycle by cycle) lies at 1.00 to 1.25 times its final value.
- startup at tt and slow, code 255, high range: the envelope peaks at 1.53 and 1.55 times its final
  value, as before, because that testbench starts from an operating point in which the servo
  levels have already settled.
- ``make crossings`` at commit cb119ee, which now runs the powerup testbench too: powerup_settling
  52.4 us at worst, powerup_cycles 4 to 20 cycles (4 and 9 at ff, 1.7 V, 70 C), envelope_min_pct
  32.7 % to 57.6 %, and the power-up envelope peaks at 1.00 to 1.43 times its final value (1.43 at
  ss, 1.7 V, 0 C in the low range).
