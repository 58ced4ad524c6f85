.. =============================================================================
.. crossed_corners.rst  block benches at crossed process, supply and temperature
.. =============================================================================

======================
WADIQ crossed corners
======================

1. Corners
==========

The sign-off run judges the port at three corners: typical (tt, 1.20 V,
25 C), slow (ss, 1.14 V, 125 C, resistors, capacitors and bipolars at wcs)
and fast (ff, 1.26 V, -40 C, all at bcs). The specification's ranges (every
process, 1.2 V within 5 %, -40 to 125 C) also allow crossings that these
three corners don't visit. Each block's shortest bench was run once at the
crossings below, outside CI, on the schematic. The crossed corners are
defined in the development configuration ``benches/crossed.toml``. The slow
and fast process settings are those of the locked corners, with supply and
temperature crossed.

.. list-table::
   :header-rows: 1
   :widths: 28 10 22 10 30

   * - Corner
     - Process
     - Supply (V)
     - Temp (C)
     - Resistors, capacitors, bipolars
   * - ss_1p14V_m40C
     - ss
     - 1.14
     - -40
     - wcs, wcs, wcs
   * - ff_1p14V_125C
     - ff
     - 1.14
     - 125
     - bcs, bcs, bcs
   * - tt_rcwcs_1p20V_25C
     - tt
     - 1.20
     - 25
     - wcs, wcs, typical
   * - tt_rcbcs_1p20V_25C
     - tt
     - 1.20
     - 25
     - bcs, bcs, typical
   * - tt_tx1p14V_rx1p26V_25C
     - tt
     - 1.14 transmit, 1.26 receive
     - 25
     - typical
   * - tt_tx1p26V_rx1p14V_25C
     - tt
     - 1.26 transmit, 1.14 receive
     - 25
     - typical

The block benches are the development decks of the transmit side, the
receive front end, the retimer and port clocks and the delay pair, run as
``signoff sim benches/crossed.toml BENCHES --corner NAME --samples 0``, so
without mismatch. The offset deck ran with ``--samples 2`` (two fixed-seed
mismatch samples, the least that the tool takes). At ss_1p14V_m40C the
block decks and the retimer sweep ran with ``-D options=rshunt=1e12``,
because off transistor stacks leak
too little there for ngspice to find an operating point of the clock-buffer
deck and of the retimer sweep (section 6). The shunt adds 1 pS from every
node to ground. It moved no figure of the other decks at ss_1p14V_m40C by
more than 0.2 % against a run without it, and no figure of the clock-buffer
deck at the locked slow corner.

Three crossings missed a block budget in the first runs, and rx_amp,
delay_line and phase_buffer were changed afterwards (section 7). The decks
that hold one of the three blocks (rx_amp, clock converter, reference DAC,
offset, delay line and phase buffer) were run again on the changed blocks,
and the tables give their new figures. The other block decks hold none of
them. The retimer sweep was run again as well, with the blocks as
committed apart from the three (it gave 188.7 ps of setup in the first
runs). The lane segments of section 5 ran before the change.

Each table gives the block's budget from the architecture's block table or
the row of the sign-off configuration that the figure stands for. A verdict
of "pending" means the budget is already missed at a locked corner and
listed as open. "Not judged" means the budget names another corner. The
locked-corner figures quoted for comparison come from the same decks run by
the same configuration with ``--corner`` set to the locked corners, also on
the schematic.

2. Slow process, 1.14 V, -40 C
==============================

The figures below come from the schematic, run
``signoff sim benches/crossed.toml ... --corner ss_1p14V_m40C --samples 0
-D options=rshunt=1e12``. The offset figures come from the run with
``--samples 2``. The retimer row comes from the ``retimer`` bench of the same
configuration (the sweep that the ``retimer`` bench of the sign-off
configuration runs), at the same corner and with the same option.

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 14 20 16

   * - Block
     - Bench
     - Figure
     - Value
     - Budget or row
     - Verdict
   * - tx_retimer
     - tx_retimer
     - setup_min_ps, hold_min_ps
     - 580.2, 564.0
     - at least 150
     - met
   * - tx_retimer
     - tx_retimer
     - order_errors
     - 0 of 72
     - 0
     - met
   * - tx_mux
     - tx_mux
     - out_rise_ps, out_fall_ps
     - 50.1, 56.1
     - at most 80
     - met
   * - tx_mux
     - tx_mux
     - pattern_errors
     - 0 of 64
     - 0
     - met
   * - tx_driver
     - tx_driver
     - rout_high_ohm, rout_low_ohm
     - 57.1, 56.4
     - 45 to 60
     - met
   * - tx_driver
     - tx_driver
     - high_level_v
     - 0.536
     - 0.50 to 0.60 at typical
     - not judged
   * - pad_esd
     - pad_esd
     - pad_cap_ff
     - 212.0
     - 200, with 182 to 218 over corners listed
     - pending
   * - rx_term
     - rx_term
     - rx_term_ohm
     - 54.0
     - 45 to 55
     - met
   * - ref_dac
     - ref_dac
     - step_mv, vref_code0_mv
     - 10.54, 0.00005
     - 11 mV at 1.2 V, ratiometric (10.55 here), tap 0 at vss
     - met
   * - ref_dac
     - ref_dac
     - settle_rise_ns, settle_fall_ns
     - 42.5, 43.0
     - at most 50
     - met
   * - rx_amp
     - rx_amp
     - gain, bw_ghz
     - 4.01, 2.35
     - at least 3 and 2 GHz
     - met
   * - rx_amp
     - rx_amp
     - range_low_v, range_high_v
     - 0, 0.52
     - gain of 3 from 0 to 0.7 V
     - pending
   * - sampler
     - sampler
     - resolve_10mv_ps
     - 498
     - at most 200 at slow
     - missed, pending (406 at slow)
   * - sampler
     - sampler
     - wrong_decisions, history_wrong
     - 0, 0
     - 0
     - met
   * - clock_converter
     - clock_converter
     - duty_error_ps
     - -11.5
     - within 5
     - missed, pending (9.8 at fast, -4.7 at slow)
   * - clock_buffer
     - clock_buffer
     - far_rise_ps, far_fall_ps, rise_fall_skew_ps
     - 44.5, 44.8, -0.03
     - none given (28 to 52 ps edges at the locked corners)
     - no budget
   * - clock_divider
     - clock_divider
     - rx_period_ps, duty_error_ps
     - 3125, 4.8
     - divides by 2 from either start state
     - met
   * - delay_line
     - delay_line
     - delay at code 511 less code 0
     - 902 ps, 2.309 UI
     - at least 2.25 UI (row delay_range_fast)
     - met, own row (section 7)
   * - delay_line
     - delay_line
     - mean step
     - 1.78 ps
     - at most 6 ps at slow
     - met
   * - phase_buffer
     - phase_buffer
     - skew_02_ps, skew_13_ps
     - -1.64, -1.64
     - at most 3
     - met
   * - rx_amp, sampler
     - offset
     - offset_mv, samples 1 and 2
     - 1.08, -1.55 (typical 2.26, -5.19)
     - 3 sigma of 30 samples within 25 mV (row offset)
     - not judged on two samples
   * - rx_retimer
     - retimer
     - retimer_setup_min_ps
     - 322.3
     - at least 200 (row retimer_setup)
     - met
   * - rx_retimer
     - retimer
     - retimer_hold_min_ps, byte_errors
     - 323.0, 0 of 40
     - at least 200, 0
     - met

The delay line's range falls because its loads take less charge in the
cold. A copy of the deck that probes the inner nodes, on the schematic,
shows that at code 511 the inner node of a switched load reaches only
0.56 V through its NMOS switch (0.63 V at the locked slow corner, 0.71 V at
typical), where the NMOS capacitor behind it is barely inverted. A voltage
ramp on the capacitor device alone gives 0.58 fC per cell up to 0.56 V at
this corner against 0.88 fC up to 0.63 V at the locked slow corner, and the
range fell from 3.364 UI at 125 C to 2.242 UI at -40 C on the rising edge
with the first capacitor size. The delay-line deck measures one line with its phase buffer
from the port's clock buffer. Before the change it gave 2.357 UI at the
locked fast corner, where the lane's clock path gave 2.341 UI for the row,
so the two agreed within 0.7 %. The lane's own figure could not be taken at
this corner, because the characterisation stops at its transmit step there
(section 6). The table gives the shorter of the two edges' ranges (the
rising edge gives 2.323 UI), and the deck gives the same figures without the
shunt.

The sampler's slowest decision at 1 mV, which the retimer sweep measures and
applies, takes 685 ps here against 516 ps at the locked slow corner. The
retimer's least setup at the locked slow corner was 329.6 ps from the same
sweep in the first runs.

3. Fast process, 1.14 V, 125 C
==============================

The figures below come from the schematic, run
``signoff sim benches/crossed.toml ... --corner ff_1p14V_125C --samples 0``,
with the offset from the runs with ``--samples 2`` and with the row's 30
samples.

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 14 20 16

   * - Block
     - Bench
     - Figure
     - Value
     - Budget or row
     - Verdict
   * - tx_retimer
     - tx_retimer
     - setup_min_ps, hold_min_ps
     - 633.8, 517.1
     - at least 150
     - met
   * - tx_retimer
     - tx_retimer
     - order_errors
     - 0 of 72
     - 0
     - met
   * - tx_mux
     - tx_mux
     - out_rise_ps, out_fall_ps
     - 44.6, 44.0
     - at most 80
     - met
   * - tx_mux
     - tx_mux
     - pattern_errors
     - 0 of 64
     - 0
     - met
   * - tx_driver
     - tx_driver
     - rout_high_ohm, rout_low_ohm
     - 47.4, 51.0
     - 45 to 60
     - met
   * - tx_driver
     - tx_driver
     - high_level_v
     - 0.587
     - 0.50 to 0.60 at typical
     - not judged
   * - pad_esd
     - pad_esd
     - pad_cap_ff
     - 188.4
     - 200, with 182 to 218 over corners listed
     - pending
   * - rx_term
     - rx_term
     - rx_term_ohm
     - 45.70
     - 45 to 55
     - met
   * - ref_dac
     - ref_dac
     - step_mv, vref_code0_mv
     - 10.55, 0.014
     - 11 mV at 1.2 V, ratiometric (10.55 here), tap 0 at vss
     - met
   * - ref_dac
     - ref_dac
     - settle_rise_ns, settle_fall_ns
     - 29.6, 29.9
     - at most 50
     - met
   * - rx_amp
     - rx_amp
     - gain, bw_ghz
     - 3.16, 2.82
     - at least 3 and 2 GHz
     - met
   * - rx_amp
     - rx_amp
     - range_low_v, range_high_v
     - 0.19, 0.58
     - gain of 3 from 0 to 0.7 V
     - missed, pending (0.03 at slow, 0.02 at fast)
   * - sampler
     - sampler
     - resolve_10mv_ps
     - 244
     - at most 200 at slow
     - not judged
   * - sampler
     - sampler
     - wrong_decisions, history_wrong
     - 0, 0
     - 0
     - met
   * - clock_converter
     - clock_converter
     - duty_error_ps
     - 16.7
     - within 5
     - missed, pending (9.8 at fast)
   * - clock_buffer
     - clock_buffer
     - far_rise_ps, far_fall_ps, rise_fall_skew_ps
     - 37.2, 39.1, 1.8
     - none given (28 to 52 ps edges at the locked corners)
     - no budget
   * - clock_divider
     - clock_divider
     - rx_period_ps, duty_error_ps
     - 3125, -7.8
     - divides by 2 from either start state
     - met
   * - delay_line
     - delay_line
     - delay at code 511 less code 0
     - 1382 ps, 3.538 UI
     - at least 2.25 UI (row delay_range_fast)
     - met
   * - delay_line
     - delay_line
     - mean step
     - 2.70 ps
     - at most 6 ps at slow
     - met
   * - phase_buffer
     - phase_buffer
     - skew_02_ps, skew_13_ps
     - 2.18, 2.18
     - at most 3
     - met, own row (section 7)
   * - rx_amp, sampler
     - offset
     - offset_mv, samples 1 and 2
     - 3.84, -8.88 (typical 2.26, -5.19)
     - 3 sigma of 30 samples within 25 mV (row offset)
     - not judged on two samples
   * - rx_amp, sampler
     - offset
     - offset_mv, 30 samples
     - mean -1.39, sigma 5.86, -19.0 to 16.2 at 3 sigma
     - 3 sigma within 25 mV (row offset)
     - met, own row (section 7)

The offset row over the same 30 samples gives 3 sigma from -10.6 to 9.2 mV
at typical, -11.7 to 10.2 mV at the locked fast corner and -8.9 to 7.8 mV
at the locked slow corner, from the sign-off configuration. Before the
change this crossing gave -24.3 to 25.8 mV, set mostly by the length
mismatch of the amplifier's input pair (section 7).

4. Typical process, resistors and capacitors at wcs and at bcs
==============================================================

The figures below come from the schematic, runs
``signoff sim benches/crossed.toml ... --corner tt_rcwcs_1p20V_25C
--samples 0`` and ``--corner tt_rcbcs_1p20V_25C``, with the offset from the
runs with ``--samples 2``. tx_mux, tx_retimer, the sampler, the clock buffer
and divider, the delay line and the phase buffer hold no rppd or cap_cmim.
Their figures are the same at both settings and equal to those at typical
where typical was run (sampler 293 ps to resolve 10 mV, delay-line range
2.843 UI, phase-buffer skew -1.21 ps), so they are left out of the two
tables.

4.1 Resistors and capacitors at wcs
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 14 20 16

   * - Block
     - Bench
     - Figure
     - Value
     - Budget or row
     - Verdict
   * - tx_driver
     - tx_driver
     - rout_high_ohm, rout_low_ohm
     - 54.8, 55.4
     - 45 to 60
     - met
   * - tx_driver
     - tx_driver
     - high_level_v
     - 0.575
     - 0.50 to 0.60 at typical
     - met
   * - pad_esd
     - pad_esd
     - pad_cap_ff
     - 214.3
     - 200, with 182 to 218 over corners listed
     - pending
   * - rx_term
     - rx_term
     - rx_term_ohm
     - 53.2
     - 45 to 55
     - met
   * - ref_dac
     - ref_dac
     - step_mv, vref_code63_mv
     - 11.11, 699.8
     - 11 mV steps up to 0.70 V
     - met
   * - ref_dac
     - ref_dac
     - settle_rise_ns, settle_fall_ns
     - 42.8, 43.3
     - at most 50
     - met
   * - rx_amp
     - rx_amp
     - gain, bw_ghz
     - 3.89, 2.39
     - at least 3 and 2 GHz
     - met
   * - rx_amp
     - rx_amp
     - range_low_v, range_high_v
     - 0, 0.65
     - gain of 3 from 0 to 0.7 V
     - pending (0 to 0.63 at typical)
   * - clock_converter
     - clock_converter
     - duty_error_ps
     - 4.5
     - within 5
     - met
   * - rx_amp, sampler
     - offset
     - offset_mv, samples 1 and 2
     - 2.08, -4.95 (typical 2.26, -5.19)
     - 3 sigma of 30 samples within 25 mV (row offset)
     - not judged on two samples

4.2 Resistors and capacitors at bcs
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 14 20 16

   * - Block
     - Bench
     - Figure
     - Value
     - Budget or row
     - Verdict
   * - tx_driver
     - tx_driver
     - rout_high_ohm, rout_low_ohm
     - 49.1, 49.6
     - 45 to 60
     - met
   * - tx_driver
     - tx_driver
     - high_level_v
     - 0.608
     - 0.50 to 0.60 at typical
     - missed
   * - pad_esd
     - pad_esd
     - pad_cap_ff
     - 185.2
     - 200, with 182 to 218 over corners listed
     - pending
   * - rx_term
     - rx_term
     - rx_term_ohm
     - 46.8
     - 45 to 55
     - met
   * - ref_dac
     - ref_dac
     - step_mv, vref_code63_mv
     - 11.09, 698.9
     - 11 mV steps up to 0.70 V
     - met
   * - ref_dac
     - ref_dac
     - settle_rise_ns, settle_fall_ns
     - 29.0, 29.4
     - at most 50
     - met
   * - rx_amp
     - rx_amp
     - gain, bw_ghz
     - 3.61, 2.84
     - at least 3 and 2 GHz
     - met
   * - rx_amp
     - rx_amp
     - range_low_v, range_high_v
     - 0, 0.60
     - gain of 3 from 0 to 0.7 V
     - pending (0 to 0.63 at typical)
   * - clock_converter
     - clock_converter
     - duty_error_ps
     - 2.4
     - within 5
     - met
   * - rx_amp, sampler
     - offset
     - offset_mv, samples 1 and 2
     - 2.43, -5.54 (typical 2.26, -5.19)
     - 3 sigma of 30 samples within 25 mV (row offset)
     - not judged on two samples

The driver's level follows its output resistance, which at bcs falls to
49.1 ohm from 52.0 ohm at typical.

5. Split supplies on one lane segment
=====================================

One segment of the transistor lane (24 bytes of PRBS-7, both neighbours
switching) ran at typical process and 25 C with the transmitting die at one
end of the supply range and the receiving die at the other. The figures
below come from the schematic, runs
``signoff sim benches/crossed.toml crossed_lane --corner NAME``. The codes of
lane 7 and the clock references come from the port logic trained on the
model at the committed typical parameter table: reference 19, clock
references 21 and 21, I 325, Q 324, edge_sel 0. The neighbours swing as the
transmitting die's own driver into 50 ohm (0.559 V at 1.14 V, 0.623 V at
1.26 V). A segment compares 178 bits, so the bit-count row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 14 20 16

   * - Block
     - Bench
     - Figure
     - Value
     - Budget or row
     - Verdict
   * - lane, 1.14 V to 1.26 V
     - crossed_lane
     - prbs_errors
     - 0 of 178
     - 0 (row prbs_errors)
     - met
   * - lane, 1.14 V to 1.26 V
     - crossed_lane
     - eye_height_mv, eye_width_ui
     - 396.5, 0.984
     - at least 200 and 0.65 (rows at slow)
     - met
   * - lane, 1.14 V to 1.26 V
     - crossed_lane
     - energy_pj_per_bit
     - 4.81
     - at most 12 (row at typical)
     - met
   * - lane, 1.26 V to 1.14 V
     - crossed_lane
     - prbs_errors
     - 24 of 178
     - 0 (row prbs_errors)
     - missed
   * - lane, 1.26 V to 1.14 V
     - crossed_lane
     - eye_height_mv, eye_width_ui
     - 441.8, 0.984
     - at least 200 and 0.65 (rows at slow)
     - met
   * - lane, 1.26 V to 1.14 V
     - crossed_lane
     - energy_pj_per_bit
     - 4.94
     - at most 12 (row at typical)
     - met
   * - lane, 1.26 V to 1.14 V, codes trained at 1.14 V
     - crossed_lane_receive
     - prbs_errors
     - 0 of 178
     - 0 (row prbs_errors)
     - met
   * - lane, 1.26 V to 1.14 V, codes trained at 1.14 V
     - crossed_lane_receive
     - eye_height_mv, eye_width_ui
     - 441.1, 0.982
     - at least 200 and 0.65 (rows at slow)
     - met

With the receiving die at 1.14 V the pad eye is open, and every error falls
on samplers 2 and 3. The receive clock path (clock lane, clock buffer and
the delay line at code 325) takes about 1.9 ns from pad to ph0, against
55 ps from the data pad to the amplifier, and it slows with its supply.
From the first split to the second the amplifier's output crossings move
from 25 ps before the rising edge of ph0 to 75 to 99 ps after it, so the
clock moves 284 ps (0.73 UI) against the data and the crossings reach the
samplers' decision instant, about 60 ps after the clock edge. The duty
cycle of ph0 turns from -17 to +12 ps at the same time, which puts ph2 and
ph3 later still. The last segment (``crossed_lane_receive``) ran the same
split with codes trained on a table characterised at the receiving die's
own supply (I 256, Q 256). Its crossings lie 231 to 254 ps after the rising
edge of ph0, near the middle of the UI, and every bit compares without
error. Codes trained at 1.2 V therefore don't carry to a receiving die at
1.14 V. At power-up the port trains at its own supplies, and a later change
of supply is the drift that tracking must follow.

6. Decks that could not run as they stand
=========================================

Three decks did not run at every crossing without a change.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Deck
     - Corner
     - Failure
   * - clock_buffer deck
     - ss_1p14V_m40C
     - No operating point ("timestep too small" at node ``in``, every node
       nan) with the default solver. It runs with KLU or with a 1 pS shunt
       on every node, and both give the same figures.
   * - retimer sweep
     - ss_1p14V_m40C
     - No operating point (node ``xdivider.stack1``), with KLU too. It runs
       with a 1 pS shunt on every node, and at -30 C without one.
   * - characterisation
     - ss_1p14V_m40C
     - Stops at its transmit step: "tx_driver: rising delay: no mux edge
       within a UI before the pad's at 1.4378e-09 s". The first pad edge
       after the settling time traces back to a mux edge just before it,
       which the search doesn't see. The same happens without the shunt.

7. Mended cases
===============

Three crossings missed a block budget on the schematic: the offset at fast
process, 1.14 V and 125 C, the delay line's range at slow process, 1.14 V
and -40 C, and the phase buffer's skew at fast process, 1.14 V and 125 C.
Each was mended in its block, and each case is kept as an own row of the
sign-off configuration. An own row runs at a locked corner with the
crossing's supply and temperature (key ``at``), and the process, resistor,
capacitor and bipolar settings of that corner are those of the crossing.
The following table lists the cases, their own rows and the run that gives
the new figure.

.. list-table::
   :header-rows: 1
   :widths: 18 22 12 12 36

   * - Case
     - Own row
     - Before
     - After
     - Run
   * - offset at ff, 1.14 V, 125 C
     - offset_hot (3 sigma of 30 samples within 25 mV, ff_1p26V_m40C at
       1.14 V and 125 C)
     - -24.3 to 25.8 mV
     - -19.0 to 16.2 mV
     - ``signoff sim benches/crossed.toml offset --corner ff_1p14V_125C
       --samples 30``
   * - delay-line range at ss, 1.14 V, -40 C
     - delay_range_cold (range_ui of the delay-line deck at least 2.25 UI,
       ss_1p14V_125C at -40 C)
     - 2.231 UI
     - 2.309 UI
     - ``signoff sim benches/crossed.toml delay_line --corner ss_1p14V_m40C
       --samples 0``
   * - phase-buffer skew at ff, 1.14 V, 125 C
     - phase_skew_hot_02 and phase_skew_hot_13 (within 3 ps,
       ff_1p26V_m40C at 1.14 V and 125 C)
     - 3.23 ps
     - 2.18 ps
     - ``signoff sim benches/crossed.toml phase_buffer --corner
       ff_1p14V_125C --samples 0``

The offset row at ff_1p26V_m40C with supply and temperature set to 1.14 V
and 125 C gives the same 30 figures as the crossed corner, run as
``signoff sim signoff/wadiq.toml offset --corner ff_1p26V_m40C --at
vdd=1.14 --at temp=125 --samples 30``.

7.1 Amplifier offset
--------------------

The kit gives every transistor a length mismatch of 2 nm (sigma) whatever
its width, so a wide input pair does not average it out. At ff, 1.14 V and
125 C a 2 nm longer input device moved the offset by 3.3 mV at the first
length of 0.13u. In a copy of the block with the mismatch of chosen devices
switched off, the sampler's mismatch alone gave a sigma of 4.9 mV over the
30 samples, and with the input pair's added 8.4 mV. The pair is now
0.14u long, where the same 2 nm moves the offset by 2.4 mV. A pair at
0.15u with the first width met the offset too (-18.0 to 15.5 mV), but lost
6 to 9 % of its bandwidth at every corner and part of its input range at
three of them. The pair was
therefore widened from 96u to 128u (16 fingers), the tail from 72u to 87u
and the loads shortened from 6.1u to 4.9u (825 to 670 ohm), which keeps
gain, bandwidth and input range at least as good as before at every locked
corner. A 0.49 pF MIM capacitor (18 x 18 um) holds the bias node, which
each line edge moved by 40 mV through the tail's gate overlap. It takes the
converter's duty error at slow from -9.3 to -4.7 ps. The amplifier draws
1.19 mA at typical against 1.01 mA before.

The following table compares the amplifier's figures before and after the
change, from the rx_amp, clock-converter and offset decks. Each cell gives
the figure before the change and then the figure after it. Gain is at
1 MHz, the input range is the common-mode span with a gain of 3 or more,
and the offset is the 3 sigma span of 30 fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Gain, bandwidth (GHz)
     - Input range (V)
     - Duty error (ps)
     - Offset (mV)
   * - tt_1p20V_25C
     - 3.70, 2.55, then 3.76, 2.59
     - 0 to 0.63, unchanged
     - 2.5, then 3.4
     - -14.0 to 15.1, then -10.6 to 9.2
   * - ss_1p14V_125C
     - 3.25, 2.19, then 3.27, 2.25
     - 0.04 to 0.47, then 0.03 to 0.47
     - -7.9, then -4.7
     - -11.2 to 11.7, then -8.9 to 7.8
   * - ff_1p26V_m40C
     - 3.98, 2.99, then 4.09, 3.02
     - 0.04 to 0.70, then 0.02 to 0.70
     - 10.2, then 9.8
     - -15.8 to 17.2, then -11.7 to 10.2
   * - ff_1p14V_125C
     - 3.12, 2.76, then 3.16, 2.82
     - 0.21 to 0.59, then 0.19 to 0.58
     - 17.1, then 16.7
     - -24.3 to 25.8, then -19.0 to 16.2
   * - ss_1p14V_m40C
     - 3.96, 2.31, then 4.01, 2.35
     - 0 to 0.52, unchanged
     - -15.8, then -11.5
     - -4.2 to 4.1 after, not run before

At ff, 1.14 V and 125 C the input range ends 10 mV lower, one step of the
deck's sweep. The wider pair loads the reference DAC more, which settles
0.3 ns later at every corner (43.8 ns against 43.5 ns at the locked slow
corner, budget 50 ns).

7.2 Delay-line range
--------------------

The switched load capacitors of the delay line were widened from 0.35u to
0.37u. At 0.36u the deck gave 2.270 UI at ss_1p14V_m40C, 0.9 % above the
budget and barely more than the 0.7 % by which the lane's clock path fell
short of the deck at the locked fast corner. 0.37u leaves 2.6 %. The
following table gives the range from
code 0 to 511 on the shorter edge, and the largest step among the codes
next to a carry (0 to 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256,
383, 384, 510 and 511), from a copy of the deck that steps through those
codes.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Range before (UI)
     - Range after (UI)
     - Largest step after (ps)
   * - tt_1p20V_25C
     - 2.740
     - 2.843
     - 4.63
   * - ss_1p14V_125C
     - 3.364
     - 3.486
     - 5.19
   * - ff_1p26V_m40C
     - 2.356
     - 2.451
     - not run
   * - ss_1p14V_m40C
     - 2.231
     - 2.309
     - not run
   * - ff_1p14V_125C
     - 3.411
     - 3.538
     - not run

At both corners run every step among those codes added delay on both
edges. The full sweep of 511 steps is
the delay-pair bench's (rows deskew_step and deskew_monotonic), which has
not been run on the new size.

7.3 Phase-buffer skew
---------------------

The pass gates that carry the falling edge to ph2 and ph3 were widened from
1.5u to 1.6u,
which speeds ph2 and ph3 against ph0 and ph1. The skew turns negative at the
slow and typical corners, and 1.6u puts the largest magnitude at 2.18 ps.
The following table gives skew_02_ps (skew_13_ps is the same within
0.01 ps).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Before (ps)
     - After (ps)
   * - tt_1p20V_25C
     - 0.16
     - -1.21
   * - ss_1p14V_125C
     - 0.68
     - -1.12
   * - ff_1p26V_m40C
     - 1.67
     - 0.77
   * - ss_1p14V_m40C
     - 0.28
     - -1.64
   * - ff_1p14V_125C
     - 3.23
     - 2.18

Three more cases failed at a crossing and were dealt with elsewhere. The
retimer sweep gave 188.7 ps of setup at slow process, 1.14 V and -40 C with
the retimer of its first runs, which caught two sampler outputs on the same
phase. The retimer now catches every output three UI after its decision
(design note 4.6), and the own rows ``retimer_setup_cold``,
``retimer_hold_cold`` and ``retimer_bytes_cold`` keep the case. The driver's
high level of 0.608 V at typical process with resistors and capacitors at
bcs is above its 0.60 V budget and stands in ``signoff/pending`` as
``driver_level_bcs``. The split-supply lane showed that codes trained at one
supply don't carry to a receiving die at another, so the port trains at its
own supplies after power-up and tracking follows later changes (section 5).

8. CPU time
===========

The CPU time of each run was measured as user and system time of
``signoff sim`` and its children, while other simulations shared the
machine. ``make crossed`` repeats every run of sections 2 to 5 in about
50 CPU minutes, with two simulations at most at a time.

.. list-table::
   :header-rows: 1
   :widths: 55 20

   * - Run
     - CPU time
   * - 13 block decks, per crossed corner
     - 3.0 to 3.7 min
   * - offset, 2 samples, per corner
     - 10 to 15 s
   * - offset, 30 samples, per corner
     - 2.3 to 2.9 min
   * - retimer sweep, per corner
     - 3.3 to 3.6 min
   * - lane segment, training and 24 bytes
     - 8.3 to 8.6 min
   * - lane segment with a characterisation at the receiving supply
     - 11.1 min
   * - offset, 30 samples, per corner, section 7
     - 1.1 to 1.6 min
   * - rx_amp, clock-converter, reference-DAC and delay-line decks, per
       corner, section 7
     - 0.5 min
   * - phase-buffer deck, per corner, section 7
     - 5 s
