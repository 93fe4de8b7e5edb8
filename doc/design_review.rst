Design review
=============

The plan was reviewed before design work by readers who had no part in it, and a second set of cases
came later from another reading of the plan. Each finding that held is kept below with the case that
showed it, its severity, the fix, and the test or run that covers it. Rows and benches are named as in
``signoff/oveq.toml``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - High range near 200 kHz, Cy = 0.15 C2: a positive conductance across C2 moves the
       quadrature phase further from 90 deg (81 deg), and the same correction left on in the low
       range over-corrects.
     - high
     - A negative conductance, -Gc (VA - VY) into Y, on in the high range only. It is driven from
       the quadrature sense amplifiers (-2 (VA - VY)) rather than from A, because an inverter from A
       into Y closed a common-mode loop through the gain stage with a gain above one (design notes).
     - ``quadrature`` rows in both ranges; the nominal sample with the compensation on and off is
       recorded in the design notes.
   * - DR2
     - Code 255, high range, slow corner at 70 C: Cy and the load on A pull the high range below
       2.2 MHz.
     - high
     - High-range C1 and C2 are drawn for the effective network (1.9 pF and 1.62 pF drawn), and
       the drawn core's extraction supplies the node and plate capacitance.
     - ``coverage_high_code255`` on the extracted core (2309 kHz at least, slow and 70 C).
   * - DR3
     - Code 255 at slow and 70 C with the inverters in moderate inversion: gm/I falls and the low
       range stops near 185 kHz.
     - high
     - R2 at 68 squares of NMOS and 24 squares of PMOS, base current of 11 units (10 units after the corner repairs).
     - ``coverage_*_code255`` rows. ``make gm-over-i`` prints gm/I of both R2 devices at the
       operating point (``r2n_gm_over_i``, ``r2p_gm_over_i``) on the schematic at code 0 and 255
       at each corner and temperature. At code 255 the NMOS keeps 0.91 to 0.93 of its code 0
       value and the PMOS 0.79, so the PMOS is outside the plan's 8 % and the low-range code 255
       row is met with little margin (223 kHz at slow and 70 C).
   * - DR4
     - 20 mismatch samples: a trim of K from 2.85 to 3.3 leaves samples that do not start or run
       away.
     - high
     - Two-way trim from Y into A (a cross-coupled and a straight current-starved pair sharing a
       trim current of I_DAC/5), K0 = 3.6 with about +-0.8 of trim.
     - ``startup`` and ``quadrature`` print the settled trim (``trim_v``, integrator minus pair
       reference).
   * - DR5
     - Mismatch between halves of R1, R2, C1 or C2 moves the phase by about 0.1 deg per percent.
     - medium
     - R2 devices of 8.4 um2 (NMOS) and 24 um2 (PMOS); phase budget split into systematic and
       mismatch parts.
     - ``quadrature`` over 20 samples in each range.
   * - DR6
     - One fixed code for every mismatch sample spreads the frequency outside 190 to 210 kHz.
     - medium
     - Each sample runs the nominal code, makes one secant correction in the same run, then
       measures. Replica devices of 67 um2 and 192 um2.
     - ``quadrature_freq`` over 20 samples in each range.
   * - DR7
     - Reading the slicer count at the window close misses edges and can tear.
     - medium
     - Closed flag returned through two reference flip-flops, 64-cycle timeout, 2048-cycle window.
       The resynchronised request itself returns as the flag, so a close takes at most two slicer
       periods.
     - ``logic_bench``: window counts at slicer-to-reference ratios from 1/16 to 24 at random
       phase, each within one of the ideal count; ``search`` at targets midway between two codes
       near 20 kHz and 200 kHz.
   * - DR8
     - A silent oscillator during the search latches a wrong code.
     - medium
     - Silent windows repeat their step; the upper neighbour is clamped at 255.
     - ``logic_bench``: the model silent for the first three windows and in the middle of a
       search, en high from time zero, iref at zero (no done over 12 windows), and targets above
       f(255) and below f(0).
   * - DR9
     - The CI run was about 12,800 simulated cycles, 48 minutes on eight cores.
     - medium
     - 100 points a cycle, only measured nodes saved, 25-cycle search runs, one correction per
       quadrature sample.
     - ``make test`` prints the wall time of the whole run.
   * - DR10
     - A slicer on Y with 10 fF of input has a 3-sigma offset near its input amplitude.
     - low
     - The slicer takes A+ and A- through 100 fF coupling capacitors into self-biased inverters.
     - ``slicer_edges_mismatch``: the ``slicer`` bench over 20 mismatch samples at one third and at
       full amplitude, 20 kHz and 2 MHz, counting edges against cycles.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DC offset at A (gain-stage mismatch times K G2 / G1) enters a DC-coupled sum-of-squares
       detector, and at 1.5 sigma the offset alone satisfies the loop.
     - high
     - The detector works on preamplified copies of VY and (VA - VY) through coupling capacitors,
       so no DC offset of the network or the preamplifiers reaches the squarers. The reference
       device is coupled to the common mode of all four preamplifiers, so a step of the trip point
       moves squarers and reference alike.
     - ``quadrature_amplitude_i`` and ``quadrature_amplitude_q`` (30 to 50 mVpp over the 20
       mismatch samples in each range).
   * - 2
     - No bench checks the slicer transistors, and the frequency shift when the slicer is gated
       off is unmeasured.
     - medium
     - Slicer bench at every corner and at 20 kHz and 2 MHz, counting edges against cycles, with
       its wake-up time; the whole circuit with the slicer on and off.
     - ``slicer_edges``, ``slicer_edges_mismatch`` and ``slicer_off`` rows of the slicer bench, which
       also prints the wake-up time (``wake_us``) for the model, and ``slicer_shift`` on the whole
       circuit at each range end and corner.
   * - 3
     - The first search window counts before the slicer has biased itself, and the lost MSB is
       never recovered.
     - medium
     - The search repeats its first window at code 128 until two successive non-silent counts
       agree within one, and the model carries the slicer's measured wake-up time. Every decision
       after a silent window waits in the same way.
     - ``logic_bench`` with a slicer that wakes 3 ms after enable; ``model`` takes the wake-up
       time from a slicer run at its corner and runs the search with it (``search``).

Repairs after the corner review
-------------------------------

A review of the first circuit's netlists and waveforms, with runs at corner crossings inside the
specification's ranges, found the cases below. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - G1 rested on output conductance at A (0.1 G2 from R1, the rest from the gain stage and
       the trim pairs at L = 0.35 um), so frequency, the I to Q ratio and the K needed moved with
       rail voltage, corner and temperature. Q/I was 0.79 at code 0 against 0.93 at code 255, and
       code 0 ran at 22.3 kHz at fast and 70 C.
     - high
     - R1 carries 0.3 G2 by design. The trim pairs moved to L = 1 um and to about 1.6 I_R2 to
       3.7 I_R2 per side (they had carried 10 I_R2), and every network PMOS well moved from VDDA to
       vdd, so the PMOS halves keep 0.3 V or more across them at ff and 70 C. The output
       conductance at A fell from 0.54 G2 to 0.08 G2 to 0.10 G2 (tt and fast, operating point).
       The caps and a DAC base of 10 units re-centre the frequency plan, and the cap ratios of each
       range make the two outputs equal. R1, R2 and the gain stage are built from one 6 um finger, so
       their trip points agree.
     - ``coverage_*`` rows at 0 C and 70 C, which pass at every corner on the extracted core.
       ``make gm-over-i`` runs the gm_over_i bench on the schematic (with the drawn finger counts),
       because the extracted core renumbers its devices. It prints gm/I of R2, the output
       conductance at A as a share of G1 (22 % to 32 %) and G1/G2 (0.32 to 0.38) at code 0 and 255
       at each corner.
   * - RV2
     - q_p minus q_n sat 12 mV to 19 mV above zero, so in the low range it never crossed zero.
     - medium
     - The trim sinks carry an eighth of the trim split instead of all of it, their mirror sees the
       pair's drain voltage, the compensation PMOS is sized for the level of the sense outputs, and
       R1 and R2 share one finger width. The offset at code 128 is -2.4 mV to +0.1 mV over corners
       (extracted core). Over mismatch it still spreads to about 20 mV, because the sinks carry
       several times the R2 current.
     - ``dc_offset_i`` and ``dc_offset_q`` (midband bench, every corner, at most 4 mV).
   * - RV3
     - The trim sat at its floor at code 255 in the high range, the envelope decayed over 15 to
       18 cycles, and enable kicked the outputs to 2.4 to 3.6 times their final amplitude.
     - high
     - K0 = 2.75 is centred on both ranges by the high-range cap ratio, the integrator steering
       current is four times the trim current, the proportional path is three
       times stronger and the integrator capacitors are 1 pF and 10 pF. The integrator is reset to
       the centre of its span and the hold current is doubled, so the outputs ring out at 0.6 to 1.0
       of their final amplitude. Later detector cuts let them overshoot to 3.95 times, and a preset
       of the detector's sum while en is low brings that to 1.55 times at most (design notes,
       ``signoff/pending``). ``make loop-step`` records the
       response to a 10 % step of IREF at each range end and corner (``doc/iref_step.png``).
     - ``trim_centred`` (integrator split within the middle 80 %), ``amplitude_loop`` and
       ``startup_cycles`` with the 90 % to 110 % band.
   * - RV4
     - The straight gain stage gave no figure at all, because the tone measurement raised an error
       on a valid but flat record.
     - medium
     - A flat record is measured: its peak-to-peak amplitude is given and the figures that do not
       exist (frequency, THD, phase, cycle count) are left out. The straight gain stage was then
       caught by ``midband_amplitude_i`` with a measured amplitude near zero. Once every bench
       simulated the extracted core, a patch of the core's schematic no longer reached the simulated
       netlist, so the circuit fault moved to a block that stays schematic: the rail DAC's output
       cascode with its gate on vdd, which leaves the network without current.
     - The ``dac_cascode_gate`` fault against ``midband_amplitude_i``; known-answer tests of a flat
       and of a dying record.
   * - RV5
     - The common-mode loop through the compensation and the gain stage was never shown, and
       every bench started from a solved operating point, which hid a slow start of the bias and
       the rail.
     - high
     - The common-mode loop gain is measured at both code ends in the high range. The bias and rail
       gates have sensed start-up pulls, the rail's kick device is gone, and en may rise 100 us
       after the supply ramp starts.
     - ``comp_loop_gain``, ``powerup_settling`` and ``powerup_cycles``.
   * - RV6
     - The tone measurement had no settling guard: with 70 cycles its window caught start-up and
       gave -54.4 dB against -49.25 dB settled.
     - medium
     - The tone measurement fails when the cycle amplitudes of either output spread more than 5 %
       of their mean over its window.
     - Known-answer tests of a decaying sine on each output in turn and of the band edge.

Repairs after the quadrature review
-----------------------------------

A review of the netlists, the layout, the model and the logic after the drawn core was in found the
cases RW1 to RW8 below, and later runs of the whole circuit found RW9 and RW10. Phase and amplitude figures are from the quadrature testbench at tt with 20 mismatch
samples in each range and the extracted core, the fixed ones from the full run at commit 1413cc1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RW1
     - The low range had no compensation, so the lag of the capacitance on Y stayed: the samples lay
       between 87.37 and 89.05 deg with a mean of 88.32 deg.
     - medium
     - A low-range segment of one long device of each type a half, switched in by range. Its
       lengths set its share (a few percent of G2) and its NMOS to PMOS balance, so that it adds
       no DC at Y. Mean 90.29 deg, 89.70 to 90.87 deg.
     - ``quadrature`` and ``quadrature_corners``.
   * - RW2
     - The high-range samples spread from 86.99 to 91.05 deg (mean 89.18 deg), one below the row.
     - high
     - Larger compensation units did not narrow the spread and, at twice the channel length, let the
       phase move 3.5 deg between the slow and fast corners. The units stay at the network's channel
       lengths, and the sense outputs carry a common-mode load of twice their differential load, so
       the common-mode loop gain through the compensation stays at -6.8 dB or below (limit -1 dB)
       with the compensation centred. Mean 90.15 deg, 88.82 to 92.67 deg, sd 1.0 deg, and 89.89
       to 90.38 deg over the corners. The aim of every sample within 88 to 92 deg is not met
       (design notes).
     - ``quadrature``, ``quadrature_corners`` and ``comp_loop_gain``.
   * - RW3
     - Y- and A- were balanced by MIM plates sized by area, which copy neither the channel
       conductance behind a coupled input nor its bottom plate and gate. A+ carried 70 nS more than
       A- at 200 kHz and 381 nS more at 2 MHz.
     - low
     - Dummy coupled inputs of the working structure on Y- and A-: the coupling capacitor, the bias
       channel and an input device as a follower on 30 nA. The difference falls to 1.6 nS at
       200 kHz and 52 nS at 2 MHz on A.
     - ``quadrature``, ``midband`` at every corner.
   * - RW4
     - One of 40 samples read 29.3 mVpp in-phase, because the detector's weak-inversion cells,
       comparison diodes and integrator pair were small.
     - high
     - The cells' PMOS halves and their reference at 32/1.5, the input pairs at 16/2, the
       degeneration resistors at w = 1 um, the comparison diodes at 8/2 and the integrator pair at
       4/4. The detector's set-point spread falls from 5.0 to 2.7 mVpp (sd), and every sample of
       both amplitude rows lies 2.6 mVpp or more inside its limits (32.67 to 46.15 mVpp).
     - ``quadrature_amplitude_i`` and ``quadrature_amplitude_q``; ``startup`` at slow, code 255,
       high range.
   * - RW5
     - The phase was judged at tt only, while the high-range cancellation relies on the
       compensation tracking G2 against the capacitance on Y.
     - medium
     - A row of the project's own configuration for the phase near 200 kHz in each range at every
       corner, 88 to 92 deg.
     - ``quadrature_corners``.
   * - RW6
     - The model's check codes 16, 128 and 224 set DAC bits 4 to 7 only, so an open bit 3 moved the
       agreement by 2.2 % on the model's own law, inside the 3 % limit.
     - medium
     - Check codes 15, 85 and 170, which between them set every bit. An open bit now moves a check
       code by 4.2 % (bit 0) to 114 % (bit 7) on the same law.
     - ``model_agreement``, the ``dac_bit4_half`` fault (caught at code 85), and unit tests with
       each bit open in turn.
   * - RW7
     - The reset test never drove en low, so the slicer-domain registers went from x to 1 without
       being reset and the outputs were judged only after release.
     - medium
     - The test drives en low from time zero, judges every output from the first reference edge,
       requires the slicer-domain registers to read 0 while en is low, and drops en again while the
       slicer domain counts. The logic already reset that domain from en without a clock.
     - ``logic_bench`` (RTL and synthesised netlist).
   * - RW8
     - The settling guard read the in-phase record only; the factor-of-two test passed an 80 kHz
       reading; the search row printed the law at the final code; the slicer threshold of the model
       was a fixed 5 mV; the datasheet table named no commit.
     - medium
     - The guard reads both records. The frequency test asserts the value. The search row measures
       vi of the model over 64 cycles after done. The slicer threshold is fitted at each corner from
       a slicer run on a rising sine. The table names the commit of its run.
     - Known-answer tests of each measurement, including missing and garbled records; ``search``
       and ``model_agreement``.
   * - RW9
     - A mismatch sample, A+ - A- 42.8 mV off at DC against a 43 mV peak, gave no slicer edges.
     - high
     - A follower of tens of pA from y to x on each side.
     - ``slicer_inplace_low``, ``slicer_inplace_high`` and ``slicer_edges_offset``.
   * - RW10
     - After the documented power-up the start died to 0.0003 % of final, because the PMOS preset
       left the servo capacitors near 0.2 V.
     - high
     - Transmission-gate presets.
     - ``powerup_envelope_min`` and ``powerup_settling``, which watches the servo levels.
