.. =============================================================================
.. design_review.rst  design review findings and their coverage
.. =============================================================================

==========================
WADIQ design review record
==========================

1. Findings
===========

The plan was reviewed twice before design work, by readers who had only the
requirements and the plan, and the first lane on transistors was read once
more (LR-1 to LR-4). Each finding below was worked as a concrete case
and fixed in the plan, and none eased a limit. The last column names the run
or test that covers the finding, or the pending item that will, and
section 3 gives the figures of the runs made so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - I/Q calibration on a 1010 pattern knows the clock only modulo one or
       two UI, so a Q lane late by the range plus 0.25 UI never times out and
       a healthy lane can land Q two UI after I.
     - serious
     - 4-UI markers fix each sampler's bit. Sampler 0 and then sampler 1 are
       centred on their own bits, and a trim limit of 0.25 UI of codes bounds
       the I-Q difference. The bench lane's Q is 1.5 UI late, which aliases
       to 2.5 UI early.
     - Logic bench cases ``iq_late_lane_slow`` and ``iq_late_lane_fast``
       (the 1.5 UI lane flagged at the I/Q step and masked, the other 15
       trained), row ``logic_failures``.
   * - DR-2
     - A reference at half the highest code keeps half of a 20 mV bottom tap,
       so rising and falling edges move apart by 11 to 14 ps at slow.
     - serious
     - Tap 0 of ref_dac is vss. Reference search finds both levels and sets
       the reference midway, and each sampler is centred between the two
       flips of its own bit.
     - ``tb_ref_dac`` prints the reference at code 0 at every corner. The
       ``clockpath_reference`` bench of ``benches/clockpath.toml`` trains
       lane 7 with its reference moved one code either way after reference
       search and runs the clock path on transistors at slow (section 3). A
       model unit test moves the reference by 10 mV and the I-Q code
       difference by less than one step.
   * - DR-3
     - Tracking saturates at a code end through a supply and temperature ramp,
       leaving 40 to 50 ps untracked, and a one-UI jump would rotate the byte.
     - serious
     - Guard bands of 0.15 UI. A code entering one makes both codes jump by one
       UI and the byte rotate by one bit on the same word.
     - Row ``tracking_skew`` of the ``model`` bench at three corners, and the
       logic bench case ``tracking_ramp`` (a jump each way, user words
       compared across each).
   * - DR-4
     - 128 codes can't give 1.4 UI at fast and 8 ps at slow, because the
       slow-to-fast delay ratio is about 2.
     - serious
     - MOS loads and more codes. The second review (SR-1) raised the line to
       512 codes and at least 2.25 UI at fast, with a step of at most 6 ps at
       slow.
     - ``delaypair`` bench at every corner (section 3).
   * - DR-5
     - The timing budget had no term for threshold error. Taken as noise, the
       offset spread would cut the margin to 0.14 UI.
     - serious
     - A budget line converts 25 mV of offset and half a reference step into
       time. The model holds offsets as fixed threshold shifts. ISI comes
       from the channel's pulse response.
     - ISI from the pulse response by ``python -m wadiq.channel`` (section 3).
       Model unit tests of a known edge shifted by 25 mV, and row
       ``bathtub_margin`` at three corners.
   * - DR-6
     - Before reference search the clock lanes have no working reference, so
       no clock runs and every lane times out.
     - moderate
     - Reset code 24 (0.27 V), inside the clock swing at every corner. The
       clock lanes take the mean of the lanes that passed.
     - Logic bench cases ``reset_outputs`` (reset code 24) and
       ``reference_failure`` (the clock reference is the mean of the other 15
       lanes). ``tb_ref_dac`` prints code 24.
   * - DR-7
     - The Q offset is frozen in codes while the step drifts, leaving 27 ps of
       quadrature error after the ramp at fast.
     - moderate
     - I and Q are tracked on their own samplers' edges in alternate bursts.
     - Logic bench case ``tracking_ramp``, whose lanes carry 0.2 UI of Q
       imbalance, alternately early and late, and the model's ramp
       (row ``tracking_skew``, the worst of the four samplers).
   * - DR-8
     - A planted fault in delay_line can't reach its bench once the delay pair
       is drawn.
     - moderate
     - Circuit faults are aimed at blocks that stay schematic. The layout
       fault patches the layout script.
     - The three ``[[fault]]`` entries of ``signoff/wadiq.toml`` in every
       sign-off run.
   * - DR-9
     - The CPU budget left out fault reruns and the drawn block's
       configuration.
     - moderate
     - The budget counts them.
     - CPU time of each bench is recorded in the README.
   * - DR-10
     - rxclk320 comes from the undelayed I clock while ph0 moves with the code,
       so a fixed hand-off has no setup and hold over the range.
     - serious
     - The byte is assembled in the ph0 domain and handed to rxclk320 on the
       edge that edge_sel picks.
     - Own rows ``retimer_setup`` and ``retimer_hold`` on the ``retimer``
       sweep bench at every corner (section 3).
   * - SR-1
     - With 1.6 UI of range at fast, sampler 0 can't see two data edges when
       the first lies past 0.6 UI, so 40% of clock phases time out.
     - serious
     - delay_line has a 9-bit code (512 codes), at least 2.25 UI at fast and
       at most 6 ps a step at slow.
     - Own row ``delay_range_fast`` on the lane's clock path at fast, and
       ``delaypair`` at every corner. Logic bench case ``phase_sweep_fast``
       (the fast table, the clock-to-data phase swept over one UI in eight
       steps, every phase trained).
   * - SR-2
     - A free-running lane divider starts in either of two states, so the same
       edge_sel captures mid-byte after one power-up and on the transition
       after another.
     - serious
     - The lane has no free divider. Its byte enable is rxclk320 sampled on
       ph0 or ph2, so its phase is fixed to rxclk320.
     - Own rows ``retimer_setup``, ``retimer_hold`` and ``retimer_bytes`` on
       the ``retimer`` bench, which runs both start states of clock_divider
       (section 3).
   * - SR-3
     - A marker repeating every 4 UI can't align an 8-bit byte or a 32-bit
       word, and a self-seeding PRBS checker can't see the slip.
     - serious
     - An alignment step with a marker unique over several words, repeated
       after each tracking jump.
     - Logic bench: every training case compares user words on all 16
       lanes afterwards, and ``tracking_ramp`` across each jump.
   * - SR-4
     - The transmitting die has no way to know which pattern the receiving die
       needs, so a late receiver times out on good lanes.
     - serious
     - A slow sideband with request and acknowledge for step, marker position
       and tracking burst.
     - Logic bench with two logic instances on independent resets, and the
       case ``late_receiver`` (the receiving die leaves reset 100 us late).
   * - SR-5
     - Tracking keeps the codes per UI from training while the step drifts,
       so the sampling point moves 30 ps off centre and a wrap loses its edge.
     - serious
     - Codes per UI are measured again in tracking bursts, rescaling the
       edge-to-centre offset and the jump.
     - Row ``tracking_skew`` through the model's ramp, which forces a jump
       each way, and the logic bench case ``tracking_ramp``.
   * - LR-1
     - The lane bench cost about 64 CPU minutes at typical, five CPU seconds
       a simulated bit, and the delaypair bench about half an hour a corner,
       so three corners with training, the clockpath and model benches and
       the faults' reruns would take CI past 120 minutes on two cores.
     - serious
     - The lane's steps were profiled (design notes 6.5 to 6.7). It runs as
       one stretch from one operating point, with every bench edge on a grid
       of half a UI and looser simulator tolerances whose common delay was
       measured against a reference run. No block was made less real.
     - CPU table in the README from the final CI run, and the total CPU
       time that ``.ci/run`` prints.
   * - LR-2
     - The pad eye is 0.98 to 0.99 UI at every corner and is set by the
       channel alone, so agreement there would pass with any amplifier,
       sampler or clock path.
     - serious
     - ``eye_width_error_pct`` is the worse of the pad eye and the eye at
       rx_amp's differential output, model against transistors at the same
       corner and on the same bits.
     - Row ``model_agreement`` at three corners. The planted fault
       ``fault_amp_load`` (ten times the load resistance) drives the
       amplifier to the rail, its characterisation stops and the bathtub
       row fails. A run with ten times the load capacitance moved the
       model's amplifier-output eye from 0.999 to 0.963 UI at typical
       (design note 8.5).
   * - LR-3
     - ref_dac is an R-2R ladder, not the specification's resistor string,
       and its legs carry unequal switch resistances, so its monotonicity
       depends on corner and mismatch.
     - moderate
     - The ladder stays, with 2 um resistors and wider switches. A string
       would add about 130 switches to each of the lane's three DACs.
     - Own rows ``ref_dac_dnl`` and ``ref_dac_monotonic``, 30 fixed-seed
       mismatch samples at each of the three corners.
   * - LR-4
     - The retimer sweep assumed a sampler clock-to-q of 80 or 250 ps, while
       the sampler resolves 10 mV in 424 ps at slow.
     - moderate
     - The sweep first runs one real sampler at 1 mV and uses its slowest
       decision. That run showed decisions that depended on the previous
       one (design note 3.9), which was fixed in the sampler.
     - Own rows ``retimer_setup``, ``retimer_hold`` and ``retimer_bytes`` at
       three corners.
   * - TR-5
     - At slow, tx_retimer drops bits when clk320 arrives a few hundred ps
       off ph0, and no document placed clk320.
     - serious
     - README section 1 states clk320's phase at lane_tx. A hand-off
       tolerating clock-tree latency is open.
     - Pending item ``tx_handoff``.

2. Second review
================

SR-1 to SR-5 came from a second reading of the plan. SR-1 and SR-2 change
blocks built in the first lane and are covered by its runs. SR-3, SR-4 and
SR-5 concern the training logic and the model, and are covered by the logic
bench and the model bench.

3. Runs
=======

The runs below were made on the schematic with ``signoff sim`` on the
development configurations under ``benches/``, at the three corners of the
limits file (typical tt_1p20V_25C, slow ss_1p14V_125C, fast ff_1p26V_m40C).
The channel has no kit devices and no corner.

The reference DAC's output at code 0 (DR-2) was read from
``signoff sim benches/rxfront.toml ref_dac``.

=========  ==========  ==========  ==========
Figure     typical     slow        fast
=========  ==========  ==========  ==========
code 0     0.0005 mV   0.0007 mV   0.0011 mV
code 24    265.6 mV    251.8 mV    280.0 mV
step       11.10 mV    10.51 mV    11.69 mV
=========  ==========  ==========  ==========

ISI from the channel's pulse response (DR-5) was read from
``python -m wadiq.channel``, for a one-UI pulse with 40 ps edges from 50 ohm
into 50 ohm and 200 fF. The worst-case eye of the pulse response is
0.9999 UI wide and 363.6 mV high for a 0.5 V swing, so ISI closes
0.02 ps of width, against 70 ps in the budget. The 136.4 mV of height lost is
mostly the channel's DC resistance. Two PRBS-7 neighbours give 21.3 mV of
far-end and 33.9 mV of near-end crosstalk peak, about 5 ps of closure against
25 ps in the budget.

The retimer sweep (DR-10 and SR-2) was read from
``signoff sim benches/retimer.toml rx_retimer``, the same command that the
``retimer`` bench of ``signoff/wadiq.toml`` runs. It steps ph0's delay from 0
to 3100 ps in 100 ps steps against the undelayed clock, with both values of
edge_sel and sampler clock-to-q of 80 or 250 ps, and repeats with the
divider's other start state. Setup and hold are the least over every
hand-off register, where the rule picks edge_sel.

==============================  =======  =======  =======
Figure                          typical  slow     fast
==============================  =======  =======  =======
least setup (ps)                345      321      354
least hold (ps)                 324      298      336
wrong bytes, both start states  0 of 40  0 of 40  0 of 38
==============================  =======  =======  =======

The delay line's range (DR-4 and SR-1) was read from the clock-path run that
the ``lane`` bench makes at each corner before the lane itself
(``signoff sim signoff/wadiq.toml lane``). It measures ph0 and ph1 against
the buffered clock at codes 0, 64, 128 ... 448 and 511, with both lines
loaded by the lane's own samplers and retimer. The step column is the mean
step over each 64-code group, so it shows the spread along the line but not
the largest single step, which the ``delaypair`` bench measures code by code.

=============================  ===========  ===========  ===========
Figure                         typical      slow         fast
=============================  ===========  ===========  ===========
range of I and of Q (UI)       2.724        3.363        2.341
mean step per group (ps)       1.85 - 2.16  2.33 - 2.66  1.56 - 1.88
=============================  ===========  ===========  ===========

The clock path with a moved reference (DR-2) was read from
``signoff sim benches/clockpath.toml clockpath_reference --corner
ss_1p14V_125C``. It trains lane 7 on the slow model three times, with its
reference as found and moved one code down and up once reference search is
over, and runs the clock path on transistors with each code set. The Q
source of the bench is 25 ps late on every lane.

==================================  =================
Lane 7's reference                  I/Q error (ps)
==================================  =================
as trained (code 19)                1.65
one code lower                      1.38
one code higher                     2.64
==================================  =================

The delay pair (DR-4 and SR-1) was swept code by code with
``make delaypair``, which runs ``signoff sim benches/delay.toml delaypair``
at the three corners. Both lines run through all 512 codes, loaded by four
samplers and the retimer's clock inputs. I and Q gave the same range at each
corner, and the step column gives the larger of the two lines.

=============================  ===========  ===========  ===========
Figure                         typical      slow         fast
=============================  ===========  ===========  ===========
range of I and of Q (UI)       2.832        3.462        2.435
largest step (ps)              2.71         3.24         2.54
steps that add no delay        0            0            0
CPU time (min)                 37.9         36.2         40.3
=============================  ===========  ===========  ===========

