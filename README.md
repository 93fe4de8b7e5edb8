# OVEQ

OVEQ is a quadrature sine source for the excitation and mixer path of an impedance-spectroscopy chip,
built on SKY130 with 1.8 V devices. It gives differential in-phase and quadrature sines of about
40 mVpp from 20 kHz to 2 MHz in two ranges, with THD at or below -28 dB, from a 1.7 V to 1.9 V
supply at 0 C to 70 C.

The oscillator is a current-mode Wien network whose resistors are diode-connected CMOS inverters on a
replica-biased rail, so every conductance of the network follows one bias current. An 8-bit bias DAC
(a base of 11 units plus the code) sets that current, and range selection adds MIM capacitors by a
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
runs the known-answer tests of the measurement code, then `signoff run` on every configuration in
`signoff/`, prints `signoff/pending` and the wall time. `.ci/run` runs the same test command.

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice and the
SKY130 kit under `$PDK_ROOT`. The last line of a `signoff run` is the verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists
each row, part and planted fault that is not met or not built yet, with its reason.

## Results

Figures from `signoff run signoff/oveq.toml` on the schematic (every block as transistors, with
estimated wire and plate loads). No layout is drawn yet, so no figure is from an extracted netlist.
The tt column is the worst of the typical-corner runs. The model and logic rows have no bench yet.

RESULTS_TABLE

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd, vss | supply | 1.7 V to 1.9 V |
| en | input | low holds the network in a fixed imbalance and resets the amplitude integrator; high releases it |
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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes |

The design review of the plan and the cases found later are in `doc/design_review.rst`. Failures met
while designing, with their causes and fixes, are in `doc/design_notes.rst`.
