# WADIQ

WADIQ is a die-to-die port in the style of UCIe-S for a network-switch die. It
carries 16 single-ended data lanes at 2.56 GT/s (UI 390.6 ps) over 20 mm of
organic-package trace to a retimer chiplet, with a forwarded quarter-rate
clock. It is designed at transistor level in IHP SG13G2 at 1.2 V on sg13_lv
devices, rppd resistors and cap_cmim capacitors.

The transmitter sends a free-running 640 MHz clock on two lanes, I at 45 and
Q at 135 degrees of the data. Every receive lane delays I and Q in its own
switched-load delay lines and makes its four sampling phases from them, so it
can bring the two clocks to quadrature, centre them in its data eye and follow
drift at run time. No lane has an equaliser, because the channel loses only
3 dB at 1.28 GHz.

## 1. Block diagram

One data lane is shown. Blocks marked (port) are shared by the 16 lanes.

```
 TX                                          channel                      RX
 byte[7:0]@320M -> tx_retimer -> tx_mux -> tx_driver -> pad_esd ==[channel3, 20 mm]== pad_esd, rx_term
                   ph0..ph3 (640M, 0/90/180/270)                                          |
                                                                    rx_amp (ref_dac) -> sampler x4 -> rx_retimer -> byte[7:0]@rxclk320
                                                                                          ^ ph0..ph3
 clock I: 1100 -> tx_mux (45/135/225/315) -> tx_driver -> pad_esd ==[channel3]== rx_amp -> clock_converter -> clock_buffer (port) -> delay_line I -+-> phase_buffer
 clock Q: 0110 -> tx_mux                  -> tx_driver -> pad_esd ==[channel3]== rx_amp -> clock_converter -> clock_buffer (port) -> delay_line Q -+
                                                                                  rxclk320 = clock_divider(clock I) (port)
```

Each leaf block is one hand-written SPICE subcircuit under `spice/`. The
higher levels `lane_tx`, `lane_rx`, `clock_rx` and `delay_pair` only connect
leaves. The channel (`benches/channel.sp`) is a testbench model, not IP.

## 2. Results

Every figure below comes from a transistor-level run of the schematic (no
block is drawn yet), except the channel's, which has no kit devices. The lane
figures come from the `lane` bench of `signoff/wadiq.toml`, run as
`signoff sim signoff/wadiq.toml lane --corner NAME` (`make lane`), which
simulates 4 segments of 192 PRBS-7 bits each through the channel with both
neighbours switching, so 768 bits are sent at each corner. The eye is the
worst of the four segments at the receiver pad.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| PRBS-7 errors | 0 | 0 | 0 | 0 |
| PRBS-7 bits compared | at least 508 | 624 | 632 | 620 |
| Eye height at the pad (mV) | at least 200 at slow | 420.7 | 392.7 | 449.2 |
| Eye width at the pad (UI) | at least 0.65 at slow | 0.991 | 0.984 | 0.991 |
| Energy (pJ/b), clock lanes shared over 16 | at most 12 at typical | 4.75 | 4.09 | 5.68 |
| Input-referred offset, 3 sigma of 30 samples (mV) | at most 25 | 14.9 | not run | not run |

The offset figure comes from the `offset` bench of the same configuration,
a fixed-seed mismatch run of rx_amp with one sampler (30 samples at typical).

The configuration adds three rows of its own for faults found in the design
reviews. They come from the same lane runs and from the `retimer` bench
(`python -m wadiq.retimer_sweep`), which sweeps ph0's delay over one rxclk320
period with both start states of the clock divider.

| Own row | Limit | typical | slow | fast |
|---|---|---|---|---|
| Delay-line range in the lane's clock path (UI) | at least 2.25 at fast | 2.72 | 3.36 | 2.34 |
| Least setup of the retimer hand-off (ps) | at least 200 | 345 | 321 | 354 |
| Least hold of the retimer hand-off (ps) | at least 200 | 324 | 298 | 336 |
| Wrong retimer bytes over the sweep | 0 | 0 | 0 | 0 |

The lane's reference code, I and Q delay codes and edge_sel are not typed
in and are not yet trained by the logic. At each corner the lane bench first
runs two block decks on transistors: the driver into the channel and the
termination with the reference DAC at all 64 codes, which gives the pad levels
and the reference code nearest their middle, and the clock path (both clock
lanes' receivers, the delay pair and the data amplifier, fed the same pad
waveform) with the delay codes stepped over 9 values, which gives the code
whose clock delay is a whole number of UI nearest mid-range, and the phase of
ph0 against rxclk320 from which edge_sel follows. The codes found were:

| Corner | Pad high (V) | Reference code | I code | Q code | edge_sel |
|---|---|---|---|---|---|
| typical | 0.433 | 20 | 171 | 171 | 1 |
| slow | 0.410 | 20 | 243 | 243 | 0 |
| fast | 0.455 | 19 | 170 | 170 | 1 |

Power at typical, from the same run, is 7.13 mW for the transmit data lane,
3.85 mW for the receive data lane with its delay pair, and 13.57 mW and
5.36 mW for the transmit and receive sides of the two clock lanes.

![Eye at the receiver pad at typical](doc/plots/eye_typical.png)

The channel figures come from `python -m wadiq.channel` (`make channel`).
The trace loses 3.0 dB at 1.28 GHz (3.1 dB with 200 fF pads), its pulse
response from the transient agrees with the FFT of S21 within 0.06% of the
peak, and two switching neighbours give 21 mV of far-end crosstalk.

![Channel loss](doc/plots/channel_loss.png)

Block figures and their corners are collected in `doc/design_review.rst` and
`doc/design_notes.rst`. Everything not yet met or not yet built stands in
`signoff/pending`.

### CPU time

| Bench | CPU time | Wall time |
|---|---|---|
| `lane`, typical, code calculation and 4 segments | 64 min | 28 min |
| `offset`, 30 samples | about 3.5 min | |
| `retimer`, per corner | about 5 min | |
| `python -m wadiq.channel` | 19 s | |
| tests | 2 s | |

The lane at typical costs about four times the 15 CPU minutes that the plan
allowed. It holds about 1,200 kit devices, and the many unrelated edges keep
ngspice's step near 6 ps. The times were taken while other simulations
shared the machine. The slow and fast lanes ran beside it and were not timed
on their own. A whole `.ci/run` on a clean clone, with the three corners of
every bench side by side on 8 cores, took about 40 minutes.

## 3. Set-up and use

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 PDK
under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys with its built-in
`read_slang`, Python 3.11 with `venv`, GNU make, and `signoff`, the project's
sign-off command. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. The Python packages (numpy, scipy, matplotlib, pytest and
cocotb 2.1) come from the package registry into `build/venv`.

The make targets are listed below. `.ci/run` installs the packages it uses,
runs `make check` and prints the CPU time of the run and the pending list.

| Command | What it does |
|---|---|
| `make check` | Tests, lint of the logic, then `signoff run` on every configuration in `signoff/`. This is the test command of CI. |
| `make test` | Python tests (model, measurement code, benches' helpers) and the channel check. |
| `make lint` | Checks that the microcode package is current, then Verilator `--lint-only -Wall` and Yosys `read_slang` with no latches. |
| `make lane CORNER=...` | The transistor lane at one corner, with its characterisation and training. |
| `make tables` | Characterises the blocks at the three corners and writes `model/tables/`, which the logic bench reads. `make -j3 tables` takes about 3 minutes. |
| `make delaypair` | The delay pair swept over all 512 codes at the three corners, about 38 CPU minutes a corner. |
| `make ref_dac` | ref_dac's DNL over 30 mismatch samples at the three corners. |
| `make crossed` | Every block's bench at the crossed corners of `benches/crossed.toml` and the split-supply lane segments, about 50 CPU minutes. |
| `make channel` | Channel figures and plots. |

`python -m wadiq.train --plots` trains the logic on the typical table and
writes the training-trace plot.

## 4. Repository

| Path | Contents |
|---|---|
| `spice/` | Leaf blocks and the higher levels |
| `rtl/` | Port logic in SystemVerilog and the generator of its microcode |
| `model/` | Python model of every block and of the channel, and its parameter tables |
| `benches/` | Block testbenches, the logic bench, the development configurations and the channel |
| `wadiq/` | Lane, clock-path, model and logic bench commands, characterisation, training and measurement code |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the model and measurement code, logic unit benches, planted faults and test inputs |
| `doc/` | Design review record, design notes, crossed corners, logic datasheet and plots |
