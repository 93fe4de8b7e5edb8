OVEQ quadrature sine source
===========================

OVEQ gives a differential in-phase and quadrature pair of sines of about 40 mVpp from 20 kHz to
2 MHz, for the excitation and mixer path of an impedance-spectroscopy receiver. It is built on
SKY130 with 1.8 V devices and runs from 1.7 V to 1.9 V at 0 C to 70 C. A start-up search sets the
bias code so that the frequency lies within 5 % of one eighth of a reference clock.

Design
------

The oscillator is a differential current-mode Wien network. Its resistors R1 and R2 are pairs of
diode-connected CMOS inverters on a replica-biased rail (VDDA), so every conductance of the network
follows one bias current, and so does the frequency. The rail comes from a replica inverter and a
super-source follower with shunt feedback. An 8-bit binary-weighted PMOS DAC with a fixed base of
10 units sets that current from IREF, so code 0 still oscillates and code 255 runs about 26.5 times
faster. The range pin adds MIM capacitors by a factor of ten. A gm/gm inverter stage gives the
sustaining gain near 3.

The amplitude loop senses the sum of the squares of the two outputs, integrates its error against
a copy of IREF with a stabilising zero and a range-switched capacitor, and steers a trim current
between two inverter pairs that add to or subtract from the gain. While en is low the network is
held in a fixed imbalance and the integrator is reset, so the oscillation starts from that offset
when en rises and needs no noise.

The search logic (``oveq_ctrl``) counts cycles of a gated inverter-chain slicer on A+ and A-
against the reference clock and runs a binary search of the code. It then holds the code, asserts
done and switches the slicer off.

.. code-block:: text

              iref   code[7:0]  ovr  clk_ref
                |        |       |      |
                |     +--v-------v------v--+   done
                |     |     oveq_ctrl      |------->
                |     +--------------------+
                |        | dac[7:0]   ^ slicer_clk   | slicer_on
            +---v--------v---+        |              v
            |    bias_dac    |        |         +---------+
            +----------------+        +---------| slicer  |<-- A+, A-
              | irail  | itrim, igm             +---------+
              v        v
      +--------------+  +--------------+  err  +----------+  trim  +------------------+
      | replica_rail |  | amp_detector |------>| amp_loop |------->|    wien_core     |--> i_p, i_n
      +--------------+  +--------------+       +----------+        |  + cap_bank_low  |--> q_p, q_n
              | vdda           ^                                   +------------------+
              +----------------|-------------------------------------------^    |
                               +------------------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 V to 1.9 V.
   * - en
     - input
     - Low holds the network in a fixed imbalance, resets the amplitude integrator and resets the
       logic. High releases the network and starts the search when ovr is low.
   * - range
     - input
     - 0 selects the low range (20 kHz to 200 kHz), 1 the high range (200 kHz to 2 MHz). Change it
       only while en is low.
   * - code[7:0]
     - input
     - Bias code, used while ovr is high.
   * - ovr
     - input
     - 1 puts code[7:0] on the DAC and keeps the slicer off. 0 puts the search result on the DAC.
   * - iref
     - input
     - 1 uA into the pin. It is the only bias reference, and the IP draws only leakage without it.
   * - clk_ref
     - input
     - Reference clock of the search, 8 times the target frequency, at most 16 MHz.
   * - i_p, i_n
     - output
     - In-phase output, nodes Y+ and Y-.
   * - q_p, q_n
     - output
     - Quadrature output, nodes A+ and Y+ (q_n is i_p brought out on its own pin).
   * - done
     - output
     - Search finished, code held, slicer off. Low while ovr is high.

Each output side is specified with a 100 fF load.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - iref into the pin
     -
     - 1 uA
     -
   * - clk_ref during the search (8 times the target)
     - 160 kHz
     -
     - 16 MHz
   * - Load on each output side
     -
     - 100 fF
     -

The sign-off corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high)
and fast (ff, 1.9 V, 70 C, resistors and capacitors low).

Power-up and enable
-------------------

en must be low while vdd ramps and for the power-up time T_PU = 100 us from the start of the
ramp (10 us ramp). VDDA, the DAC current and every bias output are within 1 % of their final
values 42 us after the ramp starts at the latest, over tt, slow and fast, both ranges and both code
ends (``powerup_bias`` bench, row ``powerup_settling``). With en raised at T_PU after a ramp from
0 V with no operating point solved, both outputs are within 10 % of their final amplitude after at
most 10 cycles (``powerup`` bench, row ``powerup_cycles``).

When en rises with ovr high, the network rings out of its hold offset and reaches its final
amplitude within the start-up rows below. When en rises with ovr low, the logic starts at code 128
with the slicer on. The slicer needs 0.4 us to 2.6 us to bias itself (slicer bench, schematic), so
the first decision repeats its window until two successive counts agree within one. Each step waits
32 reference cycles after a code change, counts 2048 reference cycles, and reads the count once the
slicer domain has returned its closed flag. A window that times out after 64 cycles, or counts
fewer than 2 edges, is silent and is repeated, so done is never asserted on an oscillator that does
not run. Eight binary steps and a comparison with the upper neighbour take about 23,000 reference
cycles (1.44 ms at 16 MHz, 144 ms at 160 kHz), after which done rises, the code is held and the
slicer is switched off. The code changes the frequency at once, and the amplitude loop settles
within the start-up budget after each step.

Search logic
------------

``oveq_ctrl`` is synthesisable SystemVerilog. It is taken through the kit's stock OpenROAD flow on
sky130hd with the reference and slicer clocks at 62.5 ns, timed at the slow (ss, 1.60 V, 100 C)
and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate. The slicer clock domain holds the
window count, because a trial code can run the slicer faster than the reference clock. The window
request crosses into it through two flip-flops and returns through two more.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Parameter
     - Value
     - Note
   * - Window
     - 2048 cycles
     - of clk_ref
   * - Target count
     - 256
     - target frequency f_ref / 8
   * - Settling wait
     - 32 cycles
     - after each code change
   * - Close timeout
     - 64 cycles
     - a window without the closed flag by then is silent
   * - Least count
     - 2
     - a window with fewer edges is silent

Electrical characteristics
--------------------------

The table is written by ``python/datasheet_table.py`` from ``build/signoff/oveq/spec/values.csv``
of the run named in its first line. Typical is the tt corner; minimum and maximum are taken over
tt, slow and fast with every condition of the row (codes, ranges, temperatures and mismatch
samples). A row whose figure is missing was not measured in that run, and ``signoff/pending`` gives
its reason. The source column says whether a figure comes from the transistors with the extracted
Wien core (every other block from its schematic), from a block schematic alone, from the model, or
from the logic.

.. include:: datasheet_table.rst

Rows still unmet
----------------

Three groups of rows are not met in that run, and ``signoff/pending`` keeps them with their
figures.

- amplitude_i and amplitude_q read 23.9 mVpp at the fast corner, code 0, low range, against 30 to
  50 mVpp. The amplitude detector's set point moves by about a third between code 0 at fast and
  code 255 at slow. Three recorded attempts at these rows are described in the design notes.
- In the quadrature run, 4 of the 40 mismatch samples stop oscillating after their secant step,
  so quadrature, quadrature_freq, quadrature_amplitude_i and quadrature_amplitude_q have no figure
  for them. The other 36 samples lie between 87.2 deg and 92.6 deg with amplitudes of 16.0 mVpp to
  42.6 mVpp, and one runs at 314.9 kHz.
- At the crossing ff, 1.9 V, 0 C with high passives, outside the sign-off corners, the midband
  amplitudes read 26.7 mVpp and 28.0 mVpp, and at sf, 1.7 V, 70 C the quadrature DC offset reads
  4.01 mV against 4 mV (``make crossings``).

Curves
------

Each plot is made by ``python/plot_datasheet.py`` from the run folders of the same run.

.. figure:: frequency_code.png

   Frequency against code in both ranges at tt, slow and fast: transistor runs of the ``model``
   bench (points, extracted core) and the model fitted at each corner (lines).

.. figure:: thd_frequency.png

   THD of the in-phase output against frequency, from the ``thd_20k``, ``midband`` and ``thd_2m``
   benches at each corner (extracted core).

.. figure:: startup.png

   Both outputs from enable at tt, code 0, high range (``startup`` bench, extracted core).

.. figure:: quadrature_phase.png

   Quadrature phase over the mismatch samples at tt near 200 kHz in each range (``quadrature``
   bench, extracted core). Samples whose oscillation died give no figure and are counted in the
   legend.

.. figure:: wien_core_layout.png

   Layout of the Wien core (``make layout-png``), 113.1 um by 185.8 um.

.. figure:: oveq_ctrl_layout.png

   Routed search logic from the stock flow (``flow`` bench), metals 1 to 5.
