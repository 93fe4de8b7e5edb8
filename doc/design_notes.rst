Design notes
============

Failures met while building the first transistor-level cut, each with its cause and the change that
fixed it. Runs named here were made with ``signoff sim`` at the typical corner unless stated.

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
