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
higher levels `lane_tx`, `lane_rx` and `clock_rx` only connect leaves. The
delay pair (both delay lines and the phase buffer) is drawn by
`layout/delay_pair.py` and signed off as drawn and extracted in
`signoff/delay_pair.toml`, and every bench of the lane simulates its
extracted netlist (section 2.6). The channel (`benches/channel.sp`) is a
testbench model, not IP. clk320 must rise with ph0 at the lane_tx pins, and
the bytes must change about 200 ps after clk320, which is the phase at which
every bench runs the transmit lane. A clk320 a few hundred ps early or late
makes tx_retimer drop bits at the slow corner.

The port logic (`rtl/`, top `wadiq_port`, described in `doc/logic.rst`) runs
on clk320 with an 80 MHz word strobe. It serialises and deserialises 32-bit
user words, crosses the receive bytes into clk320 through one elastic
buffer, and trains every lane after reset: reference search, codes per UI,
duty trim of the clock lanes, I/Q calibration on 4-UI markers, deskew, and
byte and word alignment. It then tracks drift in short PRBS-7 bursts between
user words, with a one-UI jump of both codes near either end of the range.
A slow sideband with request and acknowledge lets two dies train from
independent resets. The Python model (`model/`, described in
`model/README.rst`) stands for every block and the channel, with parameters
characterised from the blocks at each corner, and closes the logic's loops
at 16 lanes.

## 2. Results

The figures below come from the sign-off run inside one `.ci/run` on a clean
clone of commit aef3071 (`signoff run signoff/wadiq.toml`, section 2.5),
which ended SIGNOFF OPEN with every failure on the pending list. The CI
runs of commits b5d1d03 and cc41bfb gave the same figures.
Transistor figures come from the blocks' schematics with the delay pair as
drawn and extracted (section 2.6).
Model figures come from the Python model of `model/`, whose parameters the
same bench characterised from the blocks at the same corner. The logic's
figures come from Icarus and have no corner. The deskew figures come from
the delaypair bench on the extracted pair in the CI run of commit 8557bdb,
whose layout is unchanged since. That sweep runs outside CI because it is
too costly (section 2.5), so its rows stand in `signoff/pending`.

### 2.1 Specification rows

Each row of the specification is listed with its limit and its figure at the
three corners: typical (tt, 1.20 V, 25 C), slow (ss, 1.14 V, 125 C,
resistors and capacitors at wcs) and fast (ff, 1.26 V, -40 C, at bcs). A
dash marks a corner that the row does not name.

| Row | Source | Limit | typical | slow | fast |
|---|---|---|---|---|---|
| PRBS-7 errors, trained codes, neighbours switching | schematic, extracted pair | 0 | 0 | 0 | 0 |
| PRBS-7 bits compared | schematic, extracted pair | at least 508 | 522 | 523 | 521 |
| Eye height at the pad (mV) | schematic, extracted pair | at least 200 | - | 383.6 | - |
| Eye width at the pad (UI) | schematic, extracted pair | at least 0.65 (0.72 stretch) | - | 0.9788 | - |
| Energy per bit, clock lanes over 16 (pJ/b) | schematic, extracted pair | at most 12 | 5.094 | - | - |
| Eye width, model against transistors, worse of pad and rx_amp output (%) | model against schematic, extracted pair | at most 20 | 1.17 | 1.93 | 0.72 |
| I/Q error after calibration (ps) | schematic, extracted pair | at most 12 | 0.87 | 2.30 | 2.09 |
| Duty-cycle error of the sampling phases (ps) | schematic, extracted pair | at most 12 (stretch) | 2.69 | 7.35 | 3.86 |
| Clock-path drift, codes frozen at typical (ps) | schematic, extracted pair, and model | none | 0 | 731.7 | -459.3 |
| Deskew range of each line (UI) | extracted pair, run of 8557bdb | at least 1.0 | 3.048 | 3.813 | 2.584 |
| Largest deskew step (ps) | extracted pair, run of 8557bdb | at most 16 | 7.33 | 10.88 | 6.11 |
| Deskew steps that add no delay | extracted pair, run of 8557bdb | 0 | 2 | 13 | 2 |
| Offset of rx_amp and sampler, 3 sigma of 30 samples (mV) | schematic, extracted pair | within 25 | -10.56 to 9.17 | - | - |
| Tracking skew through the ramp (ps) | model | at most 20 | 10.84 | 10.98 | 18.00 |
| Drift through the ramp, codes frozen (ps) | model | none | 637.8 | 713.7 | 511.0 |
| Bathtub margin at an estimated 1e-12, 2 ps rms jitter (UI) | model | at least 0.2 (0.25 stretch) | 0.4152 | 0.3963 | 0.4187 |
| Logic bench failures, passed cases | Icarus | 0, at least 5 | 0, 11 | - | - |
| Logic outputs unknown after reset | Icarus | 0 | 0 | - | - |
| Setup and hold slack, route violations | flow | | not built | | |

The energy at typical comes from 6.88 mW in the transmit data lane, 4.93 mW
in the receive data lane with its delay pair, and 13.58 mW and 6.23 mW in the
transmit and receive sides of the two clock lanes, shared over 16 lanes.
Of the rows with a figure, only the deskew monotonic row is missed (design
note 9.6). The
bathtub and tracking rows are estimates of the model, with 2 ps rms random
jitter, rx_amp's characterised input-referred noise and a 25 mV sampler
offset of the worse sign. The frozen drift is how far ph0
sits, with the codes trained at typical, from where this corner's own
training puts it. The offset row names the typical corner only.

### 2.2 Trained codes

At each corner the lane bench characterises the blocks, trains the RTL in
Icarus on the model of that corner (16 lanes, one die looped back to
itself), and runs the transistor lane on the codes that lane 7 found. The
model's own centring calculates codes as a cross-check, shown beside them.

| Corner | Reference | Clock references I/Q | I code | Q code | edge_sel | Calculated (ref, clock refs, I, Q) |
|---|---|---|---|---|---|---|
| typical | 19 | 21/21 | 311 | 311 | 0 | 20, 21/21, 312, 312 |
| slow | 19 | 20/20 | 202 | 202 | 0 | 19, 20/20, 203, 203 |
| fast | 19 | 21/21 | 344 | 344 | 0 | 20, 21/21, 345, 345 |

The training trace below shows lane 7's codes and the clock references
against word time, from die B's reset release to trained
(`python -m wadiq.train --plots`, typical table).

![Training trace of lane 7 on the typical table](doc/plots/training_trace.png)

### 2.3 Own rows

The configuration adds rows of its own for faults found in the design
reviews and at the crossed corners (`doc/crossed_corners.rst`). The cold and
hot rows run at a locked corner with the crossing's supply and temperature.
The figures come from the same run. The delay-range and phase_buffer rows
simulate the extracted pair, and the others blocks that are schematic only.

| Own row | Limit | typical | slow | fast |
|---|---|---|---|---|
| Delay range in the lane's clock path (UI) | at least 2.25 at fast | - | - | 2.585 |
| Delay range at slow, 1.14 V, -40 C (UI) | at least 2.25 | - | 2.574 | - |
| Least setup of the retimer hand-off (ps) | at least 200 | 344.2 | 329.2 | 355.9 |
| Least hold of the retimer hand-off (ps) | at least 200 | 334.9 | 319.1 | 334.9 |
| Wrong retimer bytes over the sweep | 0 | 0 | 0 | 0 |
| Retimer setup and hold at slow, 1.14 V, -40 C (ps) | at least 200 | - | 322.3, 322.4 | - |
| Offset at fast, 1.14 V, 125 C, 3 sigma of 30 samples (mV) | within 25 | - | - | -18.96 to 16.18 |
| phase_buffer skew at fast, 1.14 V, 125 C (ps) | within 3 | - | - | 2.56 |
| ref_dac DNL, worst of 30 samples (LSB) | at most 0.5 | 0.19 | 0.25 | 0.28 |
| ref_dac steps that do not raise the reference | 0 | 0 | 0 | 0 |

The specification names a resistor-string reference DAC. ref_dac is an
R-2R ladder instead, because a 64-tap string with its selection tree costs
about 130 switches, and each lane holds three DACs. The ladder is kept only
while the two ref_dac rows hold over 30 fixed-seed mismatch samples at each
corner (review LR-3).

### 2.4 Plots

The eye at the receiver pad at slow comes from the same lane run. The
bathtub is the model's at slow, on the committed slow table
(`python -m wadiq.model_bench --plots`).

![Eye at the receiver pad at slow](doc/plots/eye_slow.png)

![Model bathtub at slow](doc/plots/bathtub_slow.png)

The channel figures come from `python -m wadiq.channel` (`make channel`).
The trace loses 3.0 dB at 1.28 GHz (3.1 dB with 200 fF pads), its pulse
response from the transient agrees with the FFT of S21 within 0.06% of the
peak, and two switching neighbours give 21 mV of far-end crosstalk.

![Channel loss](doc/plots/channel_loss.png)

### 2.5 CPU time

The `.ci/run` on a clean clone of commit aef3071 took 27.1 minutes of wall
time on 8 cores and printed 111 min 24 s of user and 46 s of system time for
all its children (112.2 CPU minutes), so a 2-core machine needs at least 56
minutes. The sign-off run starts one bench at a time, with its corners side
by side. Each command bench prints its own CPU time, which is listed below.
The deck benches, the layout checks and the faults' reruns print none, so
their share is the rest of the total.

| Bench | typical | slow | fast |
|---|---|---|---|
| `lane`: characterisation, training and 67 bytes on transistors | 19.5 min | 17.5 min | 20.9 min |
| `clockpath` | 4.3 min | 5.3 min | 5.7 min |
| `model` | 3.2 min | 3.3 min | 3.2 min |
| `retimer` (and the cold rows at slow) | 2.6 min | 2.5 min (2.5 min cold) | 3.0 min |
| `logic`, no corner | 1.9 min | | |
| Tests, lint, layout and its checks, decks (`offset`, `ref_dac_dnl`, `delay_line`, `phase_buffer`) and the faults' reruns | 16.8 min in all | | |
| `make delaypair`, outside CI | 37.9 min | 36.2 min | 40.3 min |
| `make delaypair_extracted`, outside CI (CI run of commit 8557bdb, beside other runs) | 49.6 min | 47.8 min | 50.8 min |

The lane bench misses its 20-minute budget at fast in this run. The same
circuits took 15.2, 13.9 and 16.9 CPU minutes at typical, slow and fast in
the CI run of commit b5d1d03 and 21.0, 18.7 and 22.9 in that of commit
cc41bfb, so its CPU time moves by about a third between machines, and the
budget stands in `signoff/pending` (`lane_cpu`). The delay-pair sweep costs
seven to ten times its 5-minute budget (design notes 6.8 and 9.11), so it
runs outside CI on both views, and its rows stay pending.

### 2.6 Layout of the delay pair

The delay pair is drawn by `layout/delay_pair.py` with the kit's PCells
(`make layout`). Line I is drawn up from the bottom vss strap and line Q is
its mirror image about the shared vdd strap, so both edges of the cell are
vss and the pairs of the 16 lanes can be stacked on shared straps. Every
port is labelled on metal in the top cell. The cell is 423.31 um by
19.00 um (8043 um2).

![Layout of the delay pair, whole cell and input end](doc/plots/delay_pair_layout.png)

The checks below run in every CI run. `signoff run signoff/delay_pair.toml`
runs the kit's KLayout DRC deck and Magic and Netgen's LVS, and
`make klayout_lvs` runs the kit's KLayout LVS deck. Both compare the layout
with the cell files of the pair, which hold devices only (`make lvs_netlist`).

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors (density rules not run on the bare cell) |
| LVS, Magic and Netgen | 358 devices and 26 ports match, after parallel fingers are merged |
| LVS, kit KLayout deck | netlists match |
| Extraction, capacitance only | 3104 fF of wiring in all |
| Planted fault `fault_layout`, one contact dropped | caught by both LVS runs |

Capacitance alone is extracted, by Magic through `signoff extract`. Magic
writes each finger as a device, 4336 in all, and `make extracted` merges
parallel fingers into 358 devices with the same junctions and capacitors
(design note 9.10). The table below compares the wire loads that the
schematic estimates with the extracted
capacitance of each net class, every capacitor counted on both its nets
(`python -m wadiq.wiring`).

| Net class | Nets | Estimated (fF) | Extracted (fF) |
|---|---|---|---|
| Loaded nodes a1 to b4 | 16 | 4 | 15.60 to 15.83 |
| Line inverter nodes | 14 | 1 | 1.08 to 1.30 |
| Line outputs | 2 | 2 | 1.07 |
| Phase buffer nodes | 8 | 2 | 1.25 to 3.90 |
| Load cells, per cell | 124 | none | 0.51 to 0.63 |
| Phase outputs | 4 | none | 0.95 to 0.97 |
| Code inputs | 18 | none | 114 to 288 |

The loaded nodes carry four times the estimate, mostly from the source and
drain of the 0.15 um switch fingers (design note 9.9). The delay pair's own
figures follow, schematic against extracted, both swept over all 512 codes
with a 10 ps time step. The schematic figures come from `make delaypair` on
the circuits of commit 351d115, and the extracted ones from the delaypair
bench in the CI run of commit 8557bdb, where its row (largest step at most
16 ps) was met at every corner. That sweep costs 48 to 51 CPU minutes a
corner, so it now runs outside CI (`make delaypair_extracted`) and the row
stands in `signoff/pending` with these figures.

| Figure | Source | typical | slow | fast |
|---|---|---|---|---|
| Range (UI) | schematic | 2.832 | 3.462 | 2.435 |
| Range (UI) | extracted | 3.048 | 3.813 | 2.584 |
| Largest step (ps) | schematic | 2.71 | 3.24 | 2.54 |
| Largest step (ps) | extracted | 7.33 | 10.88 | 6.11 |
| Steps that add no delay, both lines | schematic | 0 | 0 | 0 |
| Steps that add no delay, both lines | extracted | 2 | 13 | 2 |
| I/Q skew at equal codes, largest (ps) | schematic | 0.22 | 0.15 | 0.39 |
| I/Q skew at equal codes, largest (ps) | extracted | 1.06 | 1.50 | 0.97 |

The extracted lines are not monotonic: the step from code 255 to 256 loses
about 1 ps, because the large load groups weigh about 4 % more a cell than
the small ones (design note 9.6). A layout of identical cells mended that at
typical, but at slow the full code no longer passed the clock (design note
9.7), so this layout stays.

Every bench of `signoff/wadiq.toml` simulates the extracted pair: the lane,
its characterisation and the model tables, the clock path and the decks of
the pair's own rows. The cell files hold devices only, and the estimated
wire loads live in `spice/delay_pair_wires.sp`, which only the schematic
view reads (`benches/delay.toml`, the crossed corners and the retimer's
benches). On the extracted pair the characterisation follows each edge node
by node (design note 9.16), the logic needed three mends that the new
tables exposed (design notes 8.8 to 8.10), and the clock path bench waits
longer after a code switch (design note 9.17). The lane's eye at slow moved
from 383.9 mV by 0.9788 UI on the schematic pair (CI run of commit e2c508e)
to 383.6 mV by 0.9788 UI on the extracted one (CI run of commit b5d1d03).

## 3. Set-up and use

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 PDK
under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys with its built-in
`read_slang`, KLayout 0.30 with its Python module, Magic 8.3 and Netgen 1.5
(which `signoff` calls for the layout), Python 3.11 with `venv`, GNU make,
and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. The Python packages (numpy, scipy, matplotlib, pytest and
cocotb 2.1) come from the package registry into `build/venv`.

The make targets are listed below. `.ci/run` installs the packages it uses,
runs `make check` and prints the CPU time of the run and the pending list.

| Command | What it does |
|---|---|
| `make check` | Tests, lint of the logic, the delay pair's layout, KLayout LVS and extraction, then `signoff run` on every configuration in `signoff/`. This is the test command of CI. |
| `make test` | Python tests (model, measurement code, benches' helpers) and the channel check. |
| `make lint` | Checks that the microcode package is current, then Verilator `--lint-only -Wall` and Yosys `read_slang` with no latches. |
| `make lane CORNER=...` | The transistor lane at one corner, with its characterisation and training. |
| `make tables` | Characterises the blocks at the three corners and writes `model/tables/`, which the logic bench reads. `make -j3 tables` takes about 2 minutes. |
| `make delaypair` | The delay pair swept over all 512 codes at the three corners, about 38 CPU minutes a corner. |
| `make ref_dac` | ref_dac's DNL over 30 mismatch samples at the three corners. |
| `make crossed` | Every block's bench at the crossed corners of `benches/crossed.toml` and the split-supply lane segments, about 50 CPU minutes. The runs of `doc/crossed_corners.rst` were made with the same commands one at a time; the target as a whole has not been run. |
| `make channel` | Channel figures and plots. |
| `make layout` | Draws the delay pair into `build/layout/delay_pair.gds` (KLayout with the kit's PCells). |
| `make klayout_lvs` | The kit's KLayout LVS deck on the drawn delay pair. It fails unless the netlists match, and `make check` runs it. |
| `make extracted` | Magic's capacitance extraction of the delay pair through `signoff extract`, with parallel fingers merged into the netlist that the benches simulate. |
| `make layout_plot` | The layout plot of section 2.6. |
| `make lvs_netlist` | Joins the delay pair's cell files into the reference of both LVS runs, and writes the schematic view with the estimated wire loads of `spice/delay_pair_wires.sp`. |
| `make delaypair_extracted` | The 10 ps sweep of `make delaypair` on the extracted delay pair, about 50 CPU minutes a corner. It also measures the range that the row of `signoff/delay_pair.toml` judges, which has no bench in CI yet and stands in `signoff/pending`. |

`python -m wadiq.train --plots` trains the logic on the typical table and
writes the training-trace plot.

## 4. Repository

| Path | Contents |
|---|---|
| `spice/` | Leaf blocks and the higher levels |
| `layout/` | Layout script of the delay pair and the configuration of its unmerged extraction |
| `rtl/` | Port logic in SystemVerilog and the generator of its microcode |
| `model/` | Python model of every block and of the channel, and its parameter tables |
| `benches/` | Block testbenches, the logic bench, the development configurations and the channel |
| `wadiq/` | Lane, clock-path, model and logic bench commands, characterisation, training and measurement code |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the model and measurement code, logic unit benches, planted faults and test inputs |
| `doc/` | Design review record, design notes, crossed corners, logic datasheet and plots |
