# OVEQ

OVEQ is a quadrature sine source for the excitation and mixer path of an impedance-spectroscopy chip,
built on SKY130 with 1.8 V devices. It gives differential in-phase and quadrature sines of about
40 mVpp from 20 kHz to 2 MHz in two ranges, with THD at or below -28 dB, from a 1.7 V to 1.9 V
supply at 0 C to 70 C.

The oscillator is a current-mode Wien network whose resistors are diode-connected CMOS inverters on a
replica-biased rail, so every conductance of the network follows one bias current. An 8-bit bias DAC
(a base of 10 units plus the code) sets that current, and range selection adds MIM capacitors by a
factor of ten. A gm/gm inverter stage supplies a gain near 3, and an amplitude loop trims it from a
detector that sums the squares of the two outputs.

```
            iref   code[7:0]
              |        |
          +---v--------v---+   irail   +--------------+  vdda
          |    bias_dac    |---------->| replica_rail |--------------------+
          +----------------+           +--------------+                    |
            | itrim  | igm                                                  |
            |        v                                                      v
            |  +--------------+  err  +----------+  trim_add/sub  +------------------+
            |  | amp_detector |------>| amp_loop |--------------->|    wien_core     |--> i_p, i_n (Y+, Y-)
            |  +--------------+       +----------+                |  + cap_bank_low  |--> q_p, q_n (A+, Y+)
            |        ^  A+, A-, Y+, Y-                            +------------------+
            +--------|---------------------------------------------------^   |
                     +-------------------------------------------------------+ A+, A-
                                                                             v
                                                                        +---------+
                                                                        | slicer  |--> search logic
                                                                        +---------+
```

## Running it

```
python3 -m pip install numpy pytest matplotlib && make run
make test
```

The first command draws the Wien core and runs the analog part of the top level (every analog block
as transistors, the core extracted) at the typical corner at code 128 in each range. It prints
frequency, amplitudes, phase and THD, and writes the outputs to `build/midband_outputs.png`. The second
runs the known-answer tests of the measurement and fitting code, builds the layout of the Wien core
and the cosimulated search logic, then runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending` and the wall time.
`.ci/run` runs the same test command. `make layout` alone writes `build/layout/wien_core.gds`,
`make layout-png` renders it to `doc/wien_core_layout.png`, `make cosim` compiles the search logic
for ngspice with Verilator, `make ctrl-png` runs the logic through the stock flow and renders it to
`doc/oveq_ctrl_layout.png`, `make datasheet` writes the datasheet's table and plots from the last
`signoff run`, and `make gm-over-i` prints gm/I of the R2 devices on the schematic.

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice,
Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under
`$PDK_ROOT`. The last line of a `signoff run` is the verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists
each row, part and planted fault that is not met or not built yet, with its reason.

## Results

Figures from one `signoff run signoff/oveq.toml` of this design at commit b0680fd (verdict
SIGNOFF PASS), the run that also made the datasheet's table and curves (`make datasheet`). Every transistor bench of that
configuration simulates the extraction of the drawn Wien core with every other block as
transistors from its schematic ("transistors, extracted core"); the slicer bench holds the slicer
alone, on its schematic. The model rows come from the `model` bench, which fits the model to
transistor runs of the same corner and runs the search logic with it in Icarus. Each cell gives the
range of the figure over the runs of that row (tt, or tt, slow and fast with their temperatures,
codes and mismatch samples). The table is printed by `python3 python/datasheet_table.py --markdown`.
Every row is met. `signoff/pending` lists the project's items that are not met, and the locked
row of the amplitude detector's own configuration, which comes with the drawn detector.

| Row | Limit | tt | All corners | Status | Source |
| --- | --- | --- | --- | --- | --- |
| function_tt | <= -28 dB | -47.78 to -44.88 | -47.78 to -44.88 | met | transistors, extracted core |
| function | <= -28 dB | -47.78 to -44.88 | -52.24 to -42.68 | met | transistors, extracted core |
| startup_cycles | <= 40 cycles | 3 to 20 | 3 to 22 | met | transistors, extracted core |
| powerup_cycles | <= 40 cycles | 5 to 13 | 5 to 20 | met | transistors, extracted core |
| amplitude_i | 30 to 50 mV | 40.1 to 42.83 | 36.29 to 44.77 | met | transistors, extracted core |
| amplitude_q | 30 to 50 mV | 38.28 to 43.92 | 35.64 to 46 | met | transistors, extracted core |
| amplitude_loop | <= 2 % | 0.02162 to 0.06627 | 0.01825 to 0.9235 | met | transistors, extracted core |
| coverage_low_code0 | <= 18 kHz | 12.73 to 14.75 | 10.86 to 17.53 | met | transistors, extracted core |
| coverage_low_code255 | >= 220 kHz | 263.3 to 307.7 | 228.2 to 361.2 | met | transistors, extracted core |
| coverage_high_code0 | <= 180 kHz | 131.4 to 150.9 | 113.5 to 176.1 | met | transistors, extracted core |
| coverage_high_code255 | >= 2200 kHz | 2664 to 3097 | 2340 to 3576 | met | transistors, extracted core |
| thd_20k | <= -28 dB | -44.56 | -44.97 to -43.81 | met | transistors, extracted core |
| thd_20k_freq | 19 to 21 kHz | 20.28 | 20.28 to 20.61 | met | transistors, extracted core |
| thd_2m | <= -28 dB | -49.08 | -52.53 to -47.19 | met | transistors, extracted core |
| thd_2m_freq | 1900 to 2100 kHz | 1999 | 1990 to 1999 | met | transistors, extracted core |
| thd_20k_stretch | <= -35 dB | -44.56 | -44.97 to -43.81 | met (stretch) | transistors, extracted core |
| thd_2m_stretch | <= -35 dB | -49.08 | -52.53 to -47.19 | met (stretch) | transistors, extracted core |
| quadrature | 87 to 93 deg | 88.84 to 92.54 | 88.84 to 92.54 | met | transistors, extracted core |
| quadrature_freq | 190 to 210 kHz | 194 to 207.4 | 194 to 207.4 | met | transistors, extracted core |
| power | <= 0.5 mW | 0.2208 | 0.2208 | met | transistors, extracted core |
| replica_phase_margin | >= 45 deg | 72.2 to 76.76 | 71.2 to 77.3 | met | transistors, extracted core |
| search | <= 5 % | 3.121 | 2.789 to 3.328 | met | model fitted to transistors, extracted core |
| model_agreement | <= 3 % | 2.021 | 1.758 to 2.021 | met | model fitted to transistors, extracted core |
| logic_bench | <= 0 checks | 0 | 0 | met | logic RTL in Icarus |
| logic_reset | <= 0 outputs | 0 | 0 | met | logic RTL in Icarus |
| flow_route | <= 0 violations | 0 | 0 | met | routed logic, stock flow |
| flow_setup_slack | >= 0 ns | 51.73 | 51.73 | met | routed logic, stock flow |
| flow_hold_slack | >= 0 ns | 0.103 | 0.103 | met | routed logic, stock flow |
| quadrature_amplitude_i | 30 to 50 mV | 33.5 to 47.19 | 33.5 to 47.19 | met | transistors, extracted core |
| quadrature_amplitude_q | 30 to 50 mV | 31.78 to 45.34 | 31.78 to 45.34 | met | transistors, extracted core |
| quadrature_corners | 88 to 92 deg | 90.25 to 90.3 | 89.9 to 90.38 | met | transistors, extracted core |
| powerup_settling | <= 70 us | 17.54 to 32.79 | 17.54 to 62.29 | met | transistors, extracted core |
| powerup_envelope_min | >= 1 % | 36.34 to 52.73 | 29.83 to 57.69 | met | transistors, extracted core |
| slicer_shift | -0.3 to 0.3 % | -0.0002551 to 0.05077 | -0.001118 to 0.06951 | met | transistors, extracted core |
| slicer_edges | 0 to 0 edges | 0 | 0 | met | slicer schematic |
| slicer_edges_mismatch | 0 to 0 edges | 0 | 0 | met | slicer schematic |
| slicer_off | <= 10 nA | 0.06803 | 0.05923 to 0.1262 | met | slicer schematic |
| comp_loop_gain | <= -1 dB | -7.278 to -7.088 | -7.757 to -6.765 | met | transistors, extracted core |
| midband_amplitude_i | 30 to 50 mV | 39.58 to 39.68 | 36.5 to 42.33 | met | transistors, extracted core |
| midband_amplitude_q | 30 to 50 mV | 38.89 to 39.63 | 35.78 to 42.84 | met | transistors, extracted core |
| dc_offset_i | -4 to 4 mV | -0.01045 to -0.0009373 | -0.0233 to 0.0002002 | met | transistors, extracted core |
| dc_offset_q | -4 to 4 mV | -0.05434 to 1.369 | -0.2692 to 1.819 | met | transistors, extracted core |
| trim_centred | -80 to 80 % | -17.8 to 13.27 | -18 to 22.08 | met | transistors, extracted core |
| slicer_edges_offset | 0 to 0 edges | 0 | 0 | met | slicer schematic |
| slicer_edges_offset_mismatch | 0 to 0 edges | 0 | 0 | met | slicer schematic |
| slicer_inplace_low | 0 to 0 edges | 0 | 0 | met | transistors, extracted core |
| slicer_inplace_high | 0 to 0 edges | 0 | 0 | met | transistors, extracted core |

Rows from quadrature_amplitude_i down are this project's own. The mismatch rows run 20 samples in
each range and condition at tt, and every sample oscillates. Their worst samples and margins are:

| Row | Limit | Worst sample | Margin |
| --- | --- | --- | --- |
| quadrature | 87 to 93 deg | 92.54 deg (high range, sample 8) | 0.46 deg |
| quadrature_freq | 190 to 210 kHz | 207.4 kHz (high range, sample 3) | 2.6 kHz |
| quadrature_amplitude_i | 30 to 50 mV | 47.19 mVpp (high range, sample 10) | 2.81 mVpp |
| quadrature_amplitude_q | 30 to 50 mV | 31.78 mVpp (high range, sample 8) | 1.78 mVpp |
| slicer_inplace_low | 0 edges | 0 in all 40 samples, with A+ - A- between -27.9 mV and +17.6 mV at DC (at most 0.67 of its peak) | 0 |
| slicer_inplace_high | 0 edges | 0 in all 20 samples, with A+ - A- between -16.8 mV and +9.4 mV at DC (at most 0.37 of its peak) | 0 |

The quadrature phase has a mean of 90.29 deg (sd 0.28 deg) in the low range and 90.13 deg (sd
1.01 deg) in the high range, and stays between 89.90 and 90.38 deg at tt, slow and fast
(quadrature_corners). The high-range samples spread from 88.84 to 92.54 deg, so the aim of every
sample within 88 to 92 deg is not met (`signoff/pending`, design notes). The frequency of the
quadrature bench comes from one secant correction of the code, whose step near 200 kHz in the high
range is about 7 %. The power-up time is 100 us from the start of a 10 us supply ramp: VDDA, the
DAC current, the bias outputs and the detector's servo levels settle to 1 % within 62.3 us at every
corner (powerup_settling). Raised then, en lets the network ring out of its hold offset and grow
without dying first: neither output falls below 29.8 % of its final amplitude before both reach
90 % (powerup_envelope_min). Without mismatch the DC offset of the in-phase output at code 128 is
below 0.03 mV and that of the quadrature output lies between -0.3 mV and +1.9 mV over the corners
(dc_offset_i and dc_offset_q), and between -3.1 mV and +3.3 mV at the corner crossings of `make
crossings` (extracted core, commit cb119ee). The mismatch spread is far wider. Over the 40 mismatch
samples of the quadrature bench near 200 kHz at tt, the in-phase offset spans -3.4 mV to +4.6 mV
and the quadrature offset (A+ against Y+) -24.3 mV to +12.8 mV, against a quadrature peak of 16 mV to
23 mV, so in 3 of the 40 samples the quadrature output never crosses zero. The tone measurement
refuses a window in which the cycle amplitudes of either output spread more than 5 % of their mean,
because THD and phase would then read the envelope. The model is checked against the transistors
at codes 15, 85 and 170, which between them set every DAC bit, and its slicer threshold is fitted at
each corner from a slicer run. The datasheet is `doc/datasheet.rst`.

![Outputs at code 128, typical corner, from `make run` (the midband bench, extracted core)](doc/midband_outputs.png)

## Drawn Wien core

`layout/wien_core.py` draws the Wien core with `klayout.db`. Every device of the subcircuit
`wien_core` stands once in a table at the top of the script, with its type, width, length, finger
count and nets, and a list of rows below it places the fingers. The transistors form one column of
rows, mirrored about its centre line, with the MIM capacitors of each half beside it. R2 and the trim
pairs are common-centroid (ABBA) along their rows, the gain stage (ABBAABBAABB BAABBAABBAA) has its
two halves on either side of a tap, and the compensation units of the two halves are interleaved,
with the low-range segment and its switches at the ends of the compensation rows.
R1, R2 and the gain stage are built from one 6 um finger, and the schematic names the same finger
counts, so the kit's models use the same bins in both. Rows end in dummy gates, or in dummy poly
lines where the outer diffusion would be A or Y. Drain and source tracks (met2) run above each row
and gate tracks below it, and vertical trunks join the rows, on met3 except for Y+ and Y-, which run
on met4. The C2 bottom plates (met3) are on A, and the top plates of all MIMs are met4 ladders
rather than sheets.

`signoff/wien_core.toml` signs the core off on its own, and `signoff/oveq.toml` simulates the same
extracted core in all of its benches. `signoff run signoff/wien_core.toml` of this design (commit
b0680fd) ended in SIGNOFF PASS:

| Check | Result |
| --- | --- |
| drc | no violation in the kit's KLayout deck or in Magic |
| lvs | match with the 72 devices of the schematic |
| pex | 1371 fF of wiring capacitance |
| function_extracted | -52.3 dB to -42.7 dB over tt, slow and fast in both ranges (limit -28 dB) |
| fault c2_plates_swapped | caught by lvs |
| size | 120.1 um by 188.2 um, 22,597 um2 |

Its midband bench (extracted core, every other block as schematic):

| Corner | Range | f (kHz) | THD (dB) | I (mVpp) | Q (mVpp) | q offset (mV) | Phase (deg) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | low | 158.5 | -44.9 | 39.7 | 38.9 | 1.37 | 90.4 |
| tt | high | 1610 | -47.8 | 39.6 | 39.6 | -0.05 | 89.9 |
| slow | low | 144.4 | -46.1 | 41.9 | 41.3 | 1.64 | 90.2 |
| slow | high | 1477 | -45.3 | 42.3 | 42.8 | -0.27 | 89.8 |
| fast | low | 169.3 | -42.7 | 36.8 | 35.8 | 1.82 | 90.4 |
| fast | high | 1695 | -52.3 | 36.5 | 36.3 | 0.87 | 89.7 |

![Layout of the Wien core, from `make layout-png`](doc/wien_core_layout.png)

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.7 V to 1.9 V |
| en | input | low holds the network in a fixed imbalance, resets the amplitude integrator and the search logic, high releases them. It must stay low while vdd ramps and until T_PU = 100 us after the ramp starts (10 us ramp). VDDA, the DAC current, the bias outputs and the detector's servo levels are within 1 % of their final values by 62.3 us at the latest (`powerup_bias` bench at tt, slow and fast, both ranges and code ends, extracted core) |
| range | input | 0 selects 20 kHz to 200 kHz, 1 selects 200 kHz to 2 MHz; change it only while en is low |
| code7 to code0 | input | bias code, on the DAC while ovr is high |
| ovr | input | 1 puts code7 to code0 on the DAC and keeps the slicer off; 0 runs the search when en rises and puts its result on the DAC |
| iref | input | 1 uA into the pin, the only bias reference |
| clk_ref | input | reference clock of the search, 8 times the target frequency, at most 16 MHz |
| i_p, i_n | output | in-phase, nodes Y+ and Y- |
| q_p, q_n | output | quadrature, nodes A+ and Y+ |
| done | output | search finished, code held, slicer off |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `spice/` | one hand-written subcircuit per block, and the top level `oveq` with its analog part `oveq_analog` and the cosimulated logic `oveq_logic` |
| `sv/` | the search logic `oveq_ctrl`, its wrapper for ngspice's `d_cosim`, and the real-number model `oveq_model` |
| `flow/` | the stock OpenROAD flow of the search logic (`flow/run.sh`, configuration and constraints) |
| `benches/` | ngspice testbenches, one per row group, the shared drive and search parts, the model's fitting bench (`model.py`), and the logic's testbenches (`logic.sh`) |
| `python/` | THD, phase, frequency and start-up measurement (`oveq_measure.py`), the model fit (`oveq_model_fit.py`), and the plots and table of the datasheet |
| `tests/` | known-answer tests of the measurement code, their input files, and planted faults |
| `layout/` | the `klayout.db` script of the drawn Wien core and the script that renders it |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes, and the plots |

The design review of the plan and the cases found later are in `doc/design_review.rst`. Failures met
while designing, with their causes and fixes, are in `doc/design_notes.rst`.
