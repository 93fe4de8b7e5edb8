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

Figures from one `signoff run signoff/oveq.toml` of this design (verdict SIGNOFF OPEN), the run that
also made the datasheet's table and curves (`make datasheet`). Every transistor bench of that
configuration simulates the extraction of the drawn Wien core with every other block as
transistors from its schematic ("transistors, extracted core"); the slicer bench holds the slicer
alone, on its schematic. The model rows come from the `model` bench, which fits the model to
transistor runs of the same corner and runs the search logic with it in Icarus. Each cell gives the
range of the figure over the runs of that row (tt, or tt, slow and fast with their temperatures,
codes and mismatch samples). The table is printed by `python3 python/datasheet_table.py --markdown`.
The reasons for every unmet row are in `signoff/pending`.

| Row | Limit | tt | All corners | Status | Source |
| --- | --- | --- | --- | --- | --- |
| function_tt | <= -28 dB | -43.38 to -42.66 | -43.38 to -42.66 | met | transistors, extracted core |
| function | <= -28 dB | -43.38 to -42.66 | -47.83 to -41.03 | met | transistors, extracted core |
| startup_cycles | <= 40 cycles | 3 to 23 | 3 to 28 | met | transistors, extracted core |
| powerup_cycles | <= 40 cycles | 21 to 37 | 10 to 37 | met | transistors, extracted core |
| amplitude_i | 30 to 50 mV | 39.09 to 40.54 | 35.32 to 43.37 | met | transistors, extracted core |
| amplitude_q | 30 to 50 mV | 39.44 to 42.7 | 37.07 to 45.31 | met | transistors, extracted core |
| amplitude_loop | <= 2 % | 0.02684 to 0.1476 | 0.02684 to 1.153 | met | transistors, extracted core |
| coverage_low_code0 | <= 18 kHz | 13.04 to 14.85 | 11.21 to 17.4 | met | transistors, extracted core |
| coverage_low_code255 | >= 220 kHz | 270.6 to 313.3 | 236.2 to 363.9 | met | transistors, extracted core |
| coverage_high_code0 | <= 180 kHz | 129.2 to 147.7 | 111.8 to 171.9 | met | transistors, extracted core |
| coverage_high_code255 | >= 2200 kHz | 2666 to 3091 | 2355 to 3558 | met | transistors, extracted core |
| thd_20k | <= -28 dB | -43.03 | -43.87 to -41.37 | met | transistors, extracted core |
| thd_20k_freq | 19 to 21 kHz | 20.6 | 19.54 to 20.6 | met | transistors, extracted core |
| thd_2m | <= -28 dB | -45.08 | -49.13 to -43.59 | met | transistors, extracted core |
| thd_2m_freq | 1900 to 2100 kHz | 1992 | 1969 to 1994 | met | transistors, extracted core |
| thd_20k_stretch | <= -35 dB | -43.03 | -43.87 to -41.37 | met (stretch) | transistors, extracted core |
| thd_2m_stretch | <= -35 dB | -45.08 | -49.13 to -43.59 | met (stretch) | transistors, extracted core |
| quadrature | 87 to 93 deg | 86.99 to 91.05 | 86.99 to 91.05 | not met | transistors, extracted core |
| quadrature_freq | 190 to 210 kHz | 196.2 to 206.2 | 196.2 to 206.2 | met | transistors, extracted core |
| power | <= 0.5 mW | 0.2202 | 0.2202 | met | transistors, extracted core |
| replica_phase_margin | >= 45 deg | 71.82 to 76.75 | 70.82 to 77.27 | met | transistors, extracted core |
| search | <= 5 % | 3.151 | 2.806 to 3.345 | met | model fitted to transistors, extracted core |
| model_agreement | <= 3 % | 1.862 | 1.793 to 1.862 | met | model fitted to transistors, extracted core |
| logic_bench | <= 0 checks | 0 | 0 | met | logic RTL in Icarus |
| logic_reset | <= 0 outputs | 0 | 0 | met | logic RTL in Icarus |
| flow_route | <= 0 violations | 0 | 0 | met | routed logic, stock flow |
| flow_setup_slack | >= 0 ns | 51.73 | 51.73 | met | routed logic, stock flow |
| flow_hold_slack | >= 0 ns | 0.103 | 0.103 | met | routed logic, stock flow |
| quadrature_amplitude_i | 30 to 50 mV | 29.32 to 45.34 | 29.32 to 45.34 | not met | transistors, extracted core |
| quadrature_amplitude_q | 30 to 50 mV | 30.97 to 46.17 | 30.97 to 46.17 | met | transistors, extracted core |
| powerup_settling | <= 70 us | 18.22 to 32.73 | 18.22 to 42.68 | met | transistors, extracted core |
| slicer_shift | -0.3 to 0.3 % | -0.00745 to 0.007008 | -0.00745 to 0.0126 | met | transistors, extracted core |
| slicer_edges | 0 to 0 edges | 0 | 0 | met | slicer schematic |
| slicer_edges_mismatch | 0 to 0 edges | 0 | 0 | met | slicer schematic |
| slicer_off | <= 10 nA | 0.05745 | 0.04992 to 0.1123 | met | slicer schematic |
| comp_loop_gain | <= -1 dB | -1.748 to -1.639 | -2.322 to -1.185 | met | transistors, extracted core |
| midband_amplitude_i | 30 to 50 mV | 38.32 to 39.84 | 35.56 to 43.34 | met | transistors, extracted core |
| midband_amplitude_q | 30 to 50 mV | 40.2 to 41.25 | 37.15 to 44.78 | met | transistors, extracted core |
| dc_offset_i | -4 to 4 mV | -0.02955 to -0.000308 | -0.04397 to -0.0001323 | met | transistors, extracted core |
| dc_offset_q | -4 to 4 mV | -0.3901 to 1.198 | -0.3901 to 2.226 | met | transistors, extracted core |
| trim_centred | -80 to 80 % | 7.35 to 31.94 | -0.4185 to 45.54 | met | transistors, extracted core |

Rows from quadrature_amplitude_i down are this project's own. All 40 mismatch samples of the
quadrature run oscillate. One high-range sample reads 86.99 deg against 87 deg, and one low-range
sample reads 29.3 mVpp against 30 mVpp; the others meet their rows (`signoff/pending`). The power-up
time is 100 us from the start of a 10 us supply ramp: the slowest bias output settles to 1 % within
43 us at every corner (powerup_settling). The DC offset of the in-phase output at code 128 is below
0.05 mV and that of the quadrature output lies between -0.4 mV and +2.3 mV over the corners
(dc_offset_i and dc_offset_q). The tone measurement refuses a window in which the cycle amplitudes
of either output spread more than 5 % of their mean, because THD and phase would then read the
envelope. The datasheet is `doc/datasheet.rst`.

![Outputs at code 128, typical corner, from `make run` (the midband bench, extracted core)](doc/midband_outputs.png)

## Drawn Wien core

`layout/wien_core.py` draws the Wien core with `klayout.db`. Every device of the subcircuit
`wien_core` stands once in a table at the top of the script, with its type, width, length, finger
count and nets, and a list of rows below it places the fingers. The transistors form one column of
rows, mirrored about its centre line, with the MIM capacitors of each half beside it. R2 and the trim
pairs are common-centroid (ABBA) along their rows, the gain stage (ABBAABBAABB BAABBAABBAA) has its
two halves on either side of a tap, and the compensation units of the two halves are interleaved.
R1, R2 and the gain stage are built from one 6 um finger, and the schematic names the same finger
counts, so the kit's models use the same bins in both. Rows end in dummy gates, or in dummy poly
lines where the outer diffusion would be A or Y. Drain and source tracks (met2) run above each row
and gate tracks below it, and vertical trunks join the rows, on met3 except for Y+ and Y-, which run
on met4. The C2 bottom plates (met3) are on A, and the top plates of all MIMs are met4 ladders
rather than sheets.

`signoff/wien_core.toml` signs the core off on its own, and `signoff/oveq.toml` simulates the same
extracted core in all of its benches. `signoff run signoff/wien_core.toml` of this design ended in
SIGNOFF PASS:

| Check | Result |
| --- | --- |
| drc | no violation in the kit's KLayout deck or in Magic |
| lvs | match with the 66 devices of the schematic |
| pex | 1330 fF of wiring capacitance |
| function_extracted | -47.8 dB to -41.0 dB over tt, slow and fast in both ranges (limit -28 dB) |
| fault c2_plates_swapped | caught by lvs |
| size | 113.1 um by 185.8 um, 21,008 um2 |

Its midband bench (extracted core, every other block as schematic):

| Corner | Range | f (kHz) | THD (dB) | I (mVpp) | Q (mVpp) | q offset (mV) | Phase (deg) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | low | 161.7 | -42.7 | 38.3 | 40.2 | -0.39 | 88.4 |
| tt | high | 1602 | -43.4 | 39.8 | 41.3 | 1.20 | 89.2 |
| slow | low | 148.2 | -45.3 | 39.9 | 41.8 | -0.17 | 88.4 |
| slow | high | 1474 | -41.5 | 43.3 | 44.8 | 0.74 | 89.5 |
| fast | low | 172.2 | -41.0 | 35.6 | 37.1 | 0.37 | 88.2 |
| fast | high | 1687 | -47.8 | 37.0 | 38.5 | 2.23 | 88.8 |

![Layout of the Wien core, from `make layout-png`](doc/wien_core_layout.png)

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.7 V to 1.9 V |
| en | input | low holds the network in a fixed imbalance, resets the amplitude integrator and the search logic, high releases them. It must stay low while vdd ramps and until T_PU = 100 us after the ramp starts (10 us ramp). VDDA, the DAC current and the bias outputs are within 1 % of their final values by 43 us at the latest (`powerup_bias` bench at tt, slow and fast, both ranges and code ends, extracted core) |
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
