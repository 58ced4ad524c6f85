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

RESULTS

## 3. Set-up and use

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3.11 with `venv`, GNU make, and `signoff`, the
project's sign-off command. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

On a fresh machine two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make lane` | Builds the Python environment, then runs the transistor lane at the typical corner and prints its figures. |
| `make check` | Builds the Python environment, runs the tests and the channel check, then `signoff run` on every configuration in `signoff/`. |

`make lane CORNER=ss_1p14V_125C` runs another corner. `.ci/run` installs the
packages it uses and runs `make check`. The Python packages (numpy, scipy,
matplotlib, pytest) come from the package registry into `build/venv`.

## 4. Repository

| Path | Contents |
|---|---|
| `spice/` | Leaf blocks and the higher levels |
| `benches/` | Block testbenches, their development configurations and the channel |
| `wadiq/` | Lane testbench, code calculation, measurement code and the channel check |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code |
| `doc/` | Design review record, design notes and plots |
