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
