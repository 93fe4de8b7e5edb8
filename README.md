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

The first command runs the whole circuit at the typical corner at code 128 in each range. It prints
frequency, amplitudes, phase and THD, and writes the outputs to `build/midband_outputs.png`. The second
runs the known-answer tests of the measurement code, builds the layout of the Wien core, then runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending` and the wall time.
`.ci/run` runs the same test command. `make layout` alone writes `build/layout/wien_core.gds`,
`make layout-png` renders it to `doc/wien_core_layout.png`, and `make gm-over-i` prints gm/I of the
R2 devices on the schematic.

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice and the
SKY130 kit under `$PDK_ROOT`. The last line of a `signoff run` is the verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists
each row, part and planted fault that is not met or not built yet, with its reason.

## Results

Figures from one `signoff run signoff/oveq.toml` of this design (verdict SIGNOFF OPEN). Every figure
is from the schematic: every block as transistors, with estimated wire and plate loads. The Wien core
is not drawn yet, so no figure comes from an extracted netlist. Each cell gives the range of the
figure over the runs of that row (tt, or tt, slow and fast with their temperatures and codes). The
model and logic rows have no bench yet. The reasons for every unmet row are in `signoff/pending`.

| Row | Limit | tt | All corners | Status | Source |
| --- | --- | --- | --- | --- | --- |
| function_tt | at most -28 dB | -61.52 to -52.08 | -61.52 to -52.08 | met | schematic |
| function | at most -28 dB | -61.52 to -52.08 | -63.77 to -50.06 | met | schematic |
| startup_cycles | at most 40 cycles | 11 to 16 | 10 to 26 | met | schematic |
| powerup_cycles | at most 40 cycles | 12 to 13 | 11 to 17 | met | schematic |
| amplitude_i | 30 to 50 mV | 29.28 to 36.4 | 24.38 to 38.95 | not met | schematic |
| amplitude_q | 30 to 50 mV | 30.34 to 41.46 | 24.57 to 44.85 | not met | schematic |
| amplitude_loop | at most 2 % | 0.04 to 0.17 | 0.03 to 0.42 | met | schematic |
| coverage_low_code0 | at most 18 kHz | 12.97 to 14.74 | 11.29 to 17.02 | met | schematic |
| coverage_low_code255 | at least 220 kHz | 268.4 to 310.2 | 235.7 to 357.7 | met | schematic |
| coverage_high_code0 | at most 180 kHz | 128.9 to 149.2 | 111.1 to 174.2 | met | schematic |
| coverage_high_code255 | at least 2200 kHz | 2649 to 3099 | 2310 to 3599 | met | schematic |
| thd_20k | at most -28 dB | -64.96 | -66.55 to -57.68 | met | schematic |
| thd_20k_freq | 19 to 21 kHz | 20.41 | 19.78 to 20.53 | met | schematic |
| thd_2m | at most -28 dB | -52.04 | -54.72 to -50.03 | met | schematic |
| thd_2m_freq | 1900 to 2100 kHz | 1991 | 1991 to 1995 | met | schematic |
| thd_20k_stretch | at most -35 dB | -64.96 | -66.55 to -57.68 | met (stretch) | schematic |
| thd_2m_stretch | at most -35 dB | -52.04 | -54.72 to -50.03 | met (stretch) | schematic |
| quadrature | 87 to 93 deg | one of 40 samples gives no figure | | not met | schematic |
| quadrature_freq | 190 to 210 kHz | as quadrature | | not met | schematic |
| power | at most 0.5 mW | 0.2008 | 0.2008 | met | schematic |
| replica_phase_margin | at least 45 deg | 71.99 to 77.09 | 71.1 to 77.55 | met | schematic |
| search | at most 5 % | | | no bench yet | |
| model_agreement | at most 3 % | | | no bench yet | |
| logic_bench | at most 0 checks | | | no bench yet | |
| logic_reset | at most 0 outputs | | | no bench yet | |
| flow_route | at most 0 violations | | | no bench yet | |
| flow_setup_slack | at least 0 ns | | | no bench yet | |
| flow_hold_slack | at least 0 ns | | | no bench yet | |
| powerup_settling | at most 70 us | 17.35 to 30.42 | 17.35 to 42.51 | met | schematic |
| trim_centred | -80 to 80 % | 5.5 to 28.04 | 0.35 to 42.4 | met | schematic |
| comp_loop_gain | at most -1 dB | -3.23 to -2.88 | -4.42 to -2.43 | met | schematic |
| midband_amplitude_i | 30 to 50 mV | 33.63 to 35.02 | 30.95 to 37.68 | met | schematic |
| midband_amplitude_q | 30 to 50 mV | 36.55 to 39.24 | 33.37 to 42.64 | met | schematic |
| dc_offset_i | -4 to 4 mV | 0.00 | 0.00 | met | schematic |
| dc_offset_q | -4 to 4 mV | -3.94 to 1.70 | -5.92 to 3.60 | not met | schematic |
| quadrature_amplitude_i | 30 to 50 mV | as quadrature | | not met | schematic |
| quadrature_amplitude_q | 30 to 50 mV | as quadrature | | not met | schematic |
| slicer_shift | -0.3 to 0.3 % | 0.0004 to 0.067 | 0.0004 to 0.086 | met | schematic |
| slicer_edges | 0 to 0 edges | 0 | 0 | met | schematic |
| slicer_edges_mismatch | 0 to 0 edges | 0 | 0 | met | schematic |
| slicer_off | at most 10 nA | 0.05331 | 0.04624 to 0.1045 | met | schematic |

Rows from powerup_settling down are this project's own. The power-up time is 100 us from the start
of a 10 us supply ramp: the slowest bias output settles to 1 % within 42.5 us at every corner
(powerup_settling, same run). The DC offset of the in-phase output at code 128 is below 0.002 mV
and that of the quadrature output lies between -5.9 mV and +3.6 mV over the corners (dc_offset_i and
dc_offset_q, same run). The tone measurement refuses a window whose cycle amplitudes spread more than
5 % of their mean, because THD and phase would then read the envelope.

![Outputs at code 128, typical corner, schematic, from `make run` (the midband bench)](doc/midband_outputs.png)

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
| function_extracted | -64.9 dB to -51.0 dB over tt, slow and fast in both ranges (limit -28 dB) |
| fault c2_plates_swapped | caught by lvs |
| size | 113.1 um by 185.8 um, 21,008 um2 |

Its midband bench (extracted core, every other block as schematic):

| Corner | Range | f (kHz) | THD (dB) | I (mVpp) | Q (mVpp) | q offset (mV) | Phase (deg) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | low | 160.1 | -61.0 | 31.8 | 33.6 | -0.47 | 88.5 |
| tt | high | 1577 | -52.3 | 34.9 | 36.0 | 1.17 | 89.4 |
| slow | low | 146.6 | -64.9 | 33.0 | 34.8 | -0.37 | 88.5 |
| slow | high | 1451 | -51.0 | 36.2 | 37.3 | 0.68 | 89.6 |
| fast | low | 170.4 | -60.5 | 30.5 | 32.1 | 0.08 | 88.3 |
| fast | high | 1656 | -54.3 | 33.4 | 34.8 | 2.17 | 88.9 |

![Layout of the Wien core, from `make layout-png`](doc/wien_core_layout.png)

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.7 V to 1.9 V |
| en | input | low holds the network in a fixed imbalance and resets the amplitude integrator, high releases it. It must stay low while vdd ramps and until T_PU = 100 us after the ramp starts (10 us ramp). VDDA, the DAC current and the bias outputs are within 1 % of their final values by 42 us at the latest (`signoff sim signoff/oveq.toml powerup_bias --corner X --at range_hi=0,1 --at code=0,255` at tt, slow and fast, schematic) |
| range | input | 0 selects 20 kHz to 200 kHz, 1 selects 200 kHz to 2 MHz; change it only while en is low |
| code7 to code0 | input | bias code, used directly until the search logic exists |
| ovr | input | 1 keeps the slicer off; 0 runs it while en is high |
| iref | input | 1 uA into the pin, the only bias reference |
| clk_ref | input | reference clock for the search logic (not built yet, loaded by one gate) |
| i_p, i_n | output | in-phase, nodes Y+ and Y- |
| q_p, q_n | output | quadrature, nodes A+ and Y+ |
| done | output | held low until the search logic exists |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `spice/` | one hand-written subcircuit per block and the top level `oveq` |
| `benches/` | ngspice testbenches, one per row group, and the shared drive and search parts |
| `python/` | THD, phase, frequency and start-up measurement (`oveq_measure.py`) and the output plot |
| `tests/` | known-answer tests of the measurement code, their input files, and planted faults |
| `layout/` | the `klayout.db` script of the drawn Wien core and the script that renders it |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design review table, design notes |

The design review of the plan and the cases found later are in `doc/design_review.rst`. Failures met
while designing, with their causes and fixes, are in `doc/design_notes.rst`.
