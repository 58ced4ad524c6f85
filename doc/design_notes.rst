.. =============================================================================
.. design_notes.rst  design failures met and how they were fixed
.. =============================================================================

==================
WADIQ design notes
==================

Each note gives a failure met while designing, its cause and its fix. Figures
are from block benches run with ``signoff sim`` on the schematic unless a note
says otherwise.

1. Channel
==========

1.1 Impedance and delay too high
   Internal inductance of the conductor, left uncoupled, raised Z0 to 54 ohm
   and the delay to 6.9 ps/mm. The external inductance was cut from 325 to
   275 pH/mm and the DC resistance retuned to 1.86 ohm/mm.

1.2 Ladder too costly
   Two skin-effect branches and two dielectric poles per section cost 1.5
   times the CPU time. One of each holds the resistance within 10% up to
   10 GHz.

1.3 Too few sections
   Sixteen sections differed from a fine ladder by 2% of the pulse peak.
   Twenty sections differ by 1.2%.

1.4 Cursors read at the wrong instant
   Cursors taken at the pulse peak fell at the end of its flat top. They are
   now read at the centre of the worst-case eye.

1.5 Low receive levels
   A copper trace reaches 3 dB at 1.28 GHz over 20 mm only when its section
   is close to the skin depth, so most of the loss is resistive and already
   present at DC (2.84 dB). The receive high level is therefore well below the
   driver's level into 50 ohm, and the reference sits lower than the plan's
   0.25 V. The reference code is found from the measured levels, so nothing
   depends on the plan's figure.

2. Transmit side
================

2.1 Termination spread
   Long rppd resistors spread 11% over corners, so rx_term missed its 10%.
   Short segments (l = 0.5 um), whose contact heads have no sheet corner and
   a negative temperature coefficient, spread 5%.

2.2 Crowbar current in the driver
   One resistor shared after both switches let about 80 mA flow while both
   conducted. A resistor in each leg holds it near 12 mA.

2.3 Output resistance at slow
   With a 184 um PMOS the high-side resistance was 63.6 ohm at slow. The
   PMOS was widened to 300 um with 44 ohm legs, giving 57.5 ohm.

2.4 Rise against fall skew of the driver
   The large PMOS turns on late at slow, so the skew moved about 20 ps
   between corners. The last predriver stage now falls fast and rises slowly,
   which leaves -4 to +5 ps.

2.5 Mux delay depended on earlier bits
   Three-high clocked-inverter stacks kept charge on their inner nodes,
   spreading the delay by 20 to 25 ps, with 110 ps edges. Two transmission
   gates in series, the inner one opening one UI early, spread it by at most
   4 ps.

2.6 Retimer flops sampling on their own select edge
   Flops 2 and 3 chose the nibble with clk320, which changes exactly when
   they sample. clk320 is retimed on ph2 for them, and d7 is held in a latch.

2.7 Testbench traps
   In an ngspice ``let``, ``>`` redirects output to a file, so comparisons use
   ``gt``. Vectors vanish after a new ``op``, so values are carried in ``set``
   variables.

3. Receive front end
====================

3.1 Reference DAC topology
   A 64-tap string with a selection tree costs about 130 switches, and the
   transistor lane holds three DACs. ref_dac is an R-2R ladder of rppd
   (R = 3 kohm) driven by CMOS inverters, with a shunt rppd that scales full
   scale to 0.583 of vdd, so code 63 gives 0.70 V at 1.2 V and code 0 is
   exactly vss. It has 38 devices. Each bit needs two inverters to keep the
   code's polarity at the ladder.

3.2 Reference ripple
   With a 2 pF decoupling capacitor the reference carried 16 mV peak to peak
   of charge kicked back by the amplifier's input device. A 3 kohm ladder with
   4 pF leaves about 8 mV and settles in 43 ns at slow, 13% inside the 50 ns
   budget.

3.3 Amplifier gain against input range
   The output common mode must stay low for a line at 0 V, which limits the
   gain. A wide input pair near weak inversion gives a gain of 3.25 at slow
   with the four-sampler load, but the gain stays at 3 or more only for
   inputs from 0.04 to 0.47 V at slow. The line swings from 0 to about
   0.43 V, so the span in use is covered. Not fixed for the full 0 to 0.7 V.

3.4 Tail current spread
   A simple bias mirror gave 1.7 times more tail current at fast than at
   slow and pushed the pair into triode at 0 V input. A wide bias diode with a
   6 kohm resistor fixed it. A constant-gm bias spread worse and was dropped.

3.5 Sampler resolve time
   The StrongARM's latch time constant is 38 ps at slow, so 10 mV resolves in
   424 ps there against a 200 ps target. Not fixed. The retimer catches each
   sampler output three UI (1172 ps) after its decision (note 4.6).

3.6 Sampler output polarity
   The PMOS-input StrongARM resets low, so set inverters stand in front of
   the NAND latch. Their trip point was first below the latch pause and both
   set lines fell at 1 mV. The trip point was raised (1.5u/1u), and two NMOS
   pull-down assists keep q from falling 100 ps late.

3.7 Clock converter duty cycle
   Plain inverters on each amplifier output gave 40 to 190 ps of duty-cycle
   error. A differential pair with a cross-coupled keeper gives +2.5, -7.9 and
   +10.2 ps at typical, slow and fast. The amplifier delays rising line edges
   while its tail node charges (-10.6 ps of duty at slow). The 5 ps budget is
   missed at slow and fast. Not fixed.

3.8 Amplifier loads
   A PMOS pair with resistor loads could not swing its drains above about
   0.6 V in the converter, so NMOS diode loads are used there.

3.9 Sampler decisions that depended on the last one
   The first retimer sweep with a real sampler at 1 mV found thresholds that
   moved 1 to 2.6 mV towards a flip after a decision of the other sign. Each
   pull-down assist of the NAND latch was gated by a latch output and had its
   drain on q, so it loaded that output by q's old state. Dummy gates on the
   other output cancelled this at one size only. The assists are now driven
   from the set lines through one inverter each, and the set inverters were
   narrowed to 1u, whose outputs sit at vdd through every reset whatever q
   holds. What remains is within 0.04 mV at every corner (``history_wrong``
   of ``tb_sampler.sp``). The latch's NMOS pair went from 0.8u to 1.6u, which
   cut its regeneration at slow from 72 to 53 ps.

3.10 Reference DAC mismatch
   With 1 um rppd the ladder's MSB step was up to 0.57 LSB off over 30
   fixed-seed mismatch samples, and the switches' PMOS and NMOS on resistance
   differed by a share that moves with corner. The ladder now uses 2 um
   resistors (R about 2.9 kohm) and switches of 15u and 6u (135 and 107 ohm
   at typical). The largest DNL is 0.28 LSB over 30 samples at each of the
   three corners, with no step that fails to raise the reference (own rows
   ``ref_dac_dnl`` and ``ref_dac_monotonic``).

4. Receive retimer and clocks
=============================

4.1 Hand-off from a free-running lane divider
   The plan assembled the byte on a divide-by-2 of ph0 and handed it over
   with a fixed edge. rxclk320 does not move with the code, and a lane divider
   starts in either state, so the hand-off had no margin over the range.
   The lane has no divider now. The rxclk320 register takes a pair of groups
   from latches opened for one UI after ph2 or ph0, as edge_sel chooses.

4.2 Pulse gate too slow
   The first latch-opening gate (mux, NAND and inverter) took about 180 ps
   and left 262 ps of hold at slow. Two NAND3 gates and a NAND2 leave 298 ps.

4.3 Divider duty cycle
   A plain output taper gave 50 to 72 ps of duty-cycle error and edges up to
   150 ps. A skewed, larger taper holds the error within 4 ps and the edges
   under 70 ps.

4.4 Clock buffer edges
   The first buffer gave 73 to 103 ps edges at the far end of its 1 mm wire.
   A final stage of 56/23 um with a trimmed second stage gives 27 to 51 ps,
   with rise-to-fall skew within 2.3 ps.

4.5 Sweep cost
   128 separate runs of the retimer sweep would cost about 30 CPU minutes a
   corner. One transient for each edge_sel steps the delay once every rxclk320
   period.

4.6 Retimer setup at slow process in the cold
   The retimer sweep with the sampler's own slowest decision (1 mV) gave
   188.7 ps of setup at slow process, 1.14 V and -40 C, where a 1 mV decision
   takes up to 686 ps. q0 and q1 were both caught on ph3, so q1 had only two
   UI. Each output is now caught three UI after its decision, on the phase
   before its own (q0 on ph3, q1 on ph0, q2 on ph1), and the phase buffers of
   the retimer carry one flop and a gate each. The least setup is now at least
   319 ps at the locked corners and in the cold (own rows
   ``retimer_setup_cold`` and on).

5. Measurement code
===================

5.1 Latency of the lane's comparison
   The first version compared the received stream, cut after the warm-up,
   against the sent stream from its first bit, which made the true latency
   negative and outside the search. The sent stream is now cut at the same
   point.

5.2 Eye plot of one long run
   The eye plot cut two-UI slices from the start of the run, and the first
   slice began before the warm-up grid, so it came out short and the slices
   could not be stacked. Slices that don't lie wholly on the grid are now
   left out.

5.3 Delay-pair report lost after a whole run
   A full run of the delay-pair sweep at fast wrote its delay table and then
   stopped while printing, because one name stood for two values. signoff
   showed the rows as not measured, so nothing passed. The name was split.

6. Lane testbench
=================

6.1 Breakpoints at a 1562.5 ps period
   A transient with a 1 ps step stopped with "timestep too small" on the
   sixth edge of a 1562.5 ps pulse source. Steps of 10 ps or more avoid it.

6.2 Maximum time step
   With a 40 ps maximum step the phase at the end of the clock path moved
   30 ps against a 5 ps run, because the delay line's slow edges were
   under-sampled. A 10 ps maximum step moves it 2.7 ps, and both the code
   calculation and the lane use it, so most of that cancels.

6.3 Code windows shifted against the code steps
   The first clock-path run stepped the codes from time 0 while its
   measuring windows started 1 ns later, so a window could hold an edge of
   the next code. The code steps now start with the clock.

6.4 Operating point of the delay line
   The inner node of every switched load that is off floats between an off
   switch and a MOS capacitor, so the operating point needs gmin stepping.
   The decks use KLU, which also cut the factor time by a factor of four.

6.5 Cost of the transistor lane
   The lane holds about 1,200 kit devices (702 NMOS, 399 PMOS, 120 rppd).
   A PSP103 evaluation costs 10.5 us per device and Newton iteration and an
   rppd 1.9 us (a chain of 400 inverters and one of 400 resistors), so one
   iteration of the lane costs 12 to 17 ms, depending on how loaded the
   machine is. One 260 ns run did not finish within the bench's 60-minute
   limit, and the first lane ran as four segments of 192 bits side by side,
   which cost about 64 CPU minutes at typical.

6.6 Where the lane's steps go
   A profile of 20 ns of the lane at typical with the first settings
   (``.tran 10p``, KLU) gave 3,546 accepted and 490 rejected steps with a
   median of 5.8 ps and 3.5 Newton iterations a step. 18 % of the steps were
   shorter than 2 ps and fell just after source breakpoints, because the
   phases, the byte data (200 ps after clk320) and the neighbours (80 ps
   late) had no common time grid. Every bench edge now starts on a grid of
   half a UI, which removed 5 % of the steps. The channels' LC sections
   account for about 17 % of the steps (found by shorting them in a copy),
   and the rest comes from the switching of the circuit itself, so a larger
   maximum step gave nothing. Against a reference run (reltol 1e-4, 2 ps
   steps) over 9 ns, ``reltol=2e-3 trtol=25`` took 48 % fewer iterations
   and delayed every edge by 7 to 13 ps, clock and data alike, with every
   edge within 2 ps of the mean shift. The eye and the bit count don't
   depend on a common delay, so the lane runs with these options.
   ``method=gear`` took 18 % more iterations.

6.7 One run instead of four segments
   Each segment paid for its own operating point (about 30 s) and 12 ns of
   warm-up. Sampling the bytes from 1.2 ns showed no error at all, so the
   lane now runs as one stretch of 67 bytes from one operating point and
   starts comparing after 4 ns. It compares 521 to 523 bits and, in the
   CI run recorded in the README, costs 13.5 to 16.9 CPU minutes a corner
   with its characterisation and training, against 64 at typical before.
   A run at typical under a load of 7 on 8 cores took 23.6, so the figure
   moves with the machine's load.

6.8 Cost of the delay-pair sweep
   The first delay-pair deck swept every code in its own settled window and
   took about 30 CPU minutes a corner. The sweep now changes the codes of
   both lines inside four long decks, one unmeasured edge after each change,
   because the line's delay (0.6 to 2.5 ns) is longer than half a period and
   a code must not change under an edge. That sets a floor of about two
   periods a code, 1.66 us for 512 codes. Nearly every step sits at the
   10 ps maximum and takes about four Newton iterations of the 506 PSP103
   devices, so a corner still costs 31 to 38 CPU minutes. ``reltol=2e-3``
   took 1.7 % fewer iterations and looser ``vntol``, ``abstol`` and
   ``chgtol`` 3.6 %. A 20 ps maximum step took 31 % fewer but moved single
   steps by up to 1.5 ps against a 2 ps run (0.29 ps at 10 ps). The sweep
   therefore runs outside CI (``make delaypair``), and its three rows stay
   pending.

7. Crossed corners
==================

7.1 Amplifier offset at fast process in the heat
   At fast process, 1.14 V and 125 C the offset of rx_amp with one sampler
   reached -24.3 to 25.8 mV (3 sigma of 30 samples) against 25 mV. The kit
   gives every transistor about 2 nm of length mismatch whatever its width,
   so widening the pair does not average it out. At 0.13u each 2 nm moved the
   offset by 3.3 mV. The pair is now 0.14u long (2.4 mV per 2 nm) and 128u
   wide, the tail 87u and the loads 670 ohm, so gain, bandwidth and input
   range hold at every corner. A 0.49 pF MIM capacitor on the bias node cuts
   the 40 mV kick that every line edge coupled into it to 15 mV. The offset
   there is now -19.0 to 16.2 mV (own row ``offset_hot``). A 0.15u pair at
   the old loads also met the offset but lost 6 to 9 % of bandwidth.

7.2 Delay range in the cold
   At slow process, 1.14 V and -40 C the delay line spanned only 2.23 UI,
   because its switched NMOS capacitors barely invert there (the inner node
   reaches 0.56 V) and take less charge. The capacitors went from 0.35u to
   0.37u wide, which gives 2.31 UI there (own row ``delay_range_cold``).

7.3 Phase skew at fast process in the heat
   The pass-gate path of phase_buffer to ph2 and ph3 lagged the inverter
   path by 3.23 ps at fast process, 1.14 V and 125 C. The pass gates went
   from 1.5u to 1.6u, which gives 2.18 ps there and -1.6 to 0.8 ps at the
   other corners (own rows ``phase_skew_hot_02`` and ``phase_skew_hot_13``).

7.4 Clock lane running codes at slow
   With the new amplifier the clock lane at slow needs three codes of
   overdrive at the top of the swing (code 35 runs, 36 does not) where it
   needed two. The characterisation tested only the two codes next to each
   end and stopped. It now tests five codes at each end.

8. Port logic
=============

8.1 Healthy lane flagged at deskew
   On tables whose eye is nearly a whole UI wide, a sampler errs on about
   one code, on 1 to 15 % of its bits. Each line's edge search stepped two
   codes and passed over a lane's upper I edge, so a healthy lane was
   flagged at deskew. wadiq_rx now has two more measurements: LOW applies
   the whole-stream PRBS-7 rule and flags every word below the line's
   window, and HIGH compares the line's samplers with the other line's next
   ones and flags every word inside it. Each line's edge is then a clean
   step. Deskew steps four codes with two refinements, and the upper search
   climbs from a flagged start.

8.2 Q frozen during tracking
   A burst that ran late always went back to the I line. I bursts run late
   more often, so a Q line could stand still for about 2,000 words, which
   left one lane 13.9 ps out of quadrature and a wrong user word on another.
   After a late burst the next burst now runs on the other line.

8.3 I edge caught at the hand-off boundary
   An I edge search that stepped into the hand-off's failing span took the
   garbled bytes for the data edge, because only the starting estimate was
   checked for garbling. A garbled hit on a step now keeps the last clean
   code and changes that edge's edge_sel choice.

8.4 Codes per UI after another lane's retry
   A lane can first garble in a retry that another lane asked for, and with
   one retry its garbled result was used. The step now retries up to twice.

8.5 Amplifier load fault
   With ten times the load resistance, rx_amp's outputs sit at the rail
   (1.145 V common mode at typical) and its gain falls to 0.009. The
   characterisation stops at ``rx_amp: poles_hz`` because the response is
   no low-pass, so the model bench gives no bathtub margin and the row
   fails. Ten times the output wire capacitance (200 fF) was also run: it
   narrowed the model's amplifier-output eye from 0.999 to 0.963 UI and the
   margin at typical from 0.417 to 0.355 UI, which still meets the row, and
   at slow the sampler's characterisation stopped. The fault therefore
   stays on the load resistors.

8.6 Tracking twin out of step with the logic
   The model's twin of the tracking searched both window edges on plain
   sampler errors, while the logic uses LOW and HIGH (note 8.1). The two
   samplers of a line err a few codes apart, and the code between looks
   clean on errors alone, so the twin took false edges up to 4 codes off and
   the model's tracking skew read 21.7 ps at typical and 21.2 ps at slow.
   The twin now models LOW and HIGH from the bit each sampler reads.

8.7 Jump reach
   With the twin in step, typical still gave 21.7 ps. The jump guesses the
   far edge one UI of codes away, but near the low end of the range the
   line's codes per UI change by about 7 % from one UI to the next, so the
   guess fell 13 to 15 codes off, beyond the wide search's reach of 12 codes.
   The far edge then came back only four codes a burst. The reach is now 16
   codes (four coarse steps), which the range holds at fast (2.44 UI against
   2.25 UI and 16 codes). The model gives 19.1 ps at typical and 18.5 ps at
   slow, and the logic bench's ramp passes.

8.8 Deskew window past the eye
   On the tables of the extracted pair, lane 1 of reference_failure trained
   at code 193 between its line's left edges at 67 and 239, 0.23 UI from the
   middle of its window. Deskew moved I and Q together on ERR in steps of
   two codes. On the model the four samplers close together there only at
   code 401, and codes 400 and 402 close on sampler 3 alone, by 0.0012 UI
   at most. The upper search measured both without an error, and above code
   401 every sampler reads the next bit, which ERR passes, so the search ran
   its 64 steps to code 490 and took that as the edge. Centred on the window
   it found, 240 to 490, and moved one UI down, the pair landed at 193. Run
   alone, the case passed, because it then starts at another point of the
   bench's batches and code 400 erred; on the schematic tables the search
   met errors at code 407.
   Deskew now searches each line's window on its own with LOW, the other
   line held at its I/Q code, in steps of four codes with two refinements,
   and takes the overlap of the two windows. LOW flags every word below and
   above a line's window, so a step cannot pass an edge. Lane 1 then trains
   at 319 between left edges at 239 and 402, and training takes 58 to 178
   words more. On the schematic tables tracking_ramp then misses the DR-7
   comparison on lane 10 (5.8 ps), whose Q line tracks about three codes
   higher after its lower edge read 136 instead of 137 at deskew. The
   unchanged program with an idle wait of 32, 64, 128 or 160 words before
   deskew, the case run alone, misses that comparison as well, on lanes 7,
   14, 10, and 8 and 10.

8.9 Wrong edge_sel after a jump
   On the extracted tables the ramp lost three user words on lane 13 at its
   jump down. Deskew had left lane 13 in quarter 0 with rxclk320 592 ps
   after ph0, 42 ps past the rule's boundary into quarter 1, where edge_sel
   0 still hands off. When its lower I edge reached edge_sel 0's failing
   span and the upper edge's try passed, the crossing read edge_sel with the
   try's toggle still on, so the lane kept edge_sel 0 and took quarter 3.
   The jump moved it to quarter 0 and edge_sel 0, but the hand-off had gone
   to 784 ps, beyond edge_sel 0's 750 ps. The burst's check saw the garbled
   bytes and toggled edge_sel, yet a check that counts errors could end 4
   cycles before the burst's end, and the first user words reached the
   samplers before the toggle. On the schematic tables lanes 13 and 14
   carried the same wrong quarter, but the ramp jumps the lanes nearest the
   range ends, and those were lanes 2 and 15. On the extracted tables lanes
   0, 7, 12, 13 and 14 carried it, and lane 13 jumped.

   The crossing now takes the edge_sel of the lane's own quarter. A check
   keeps the whole spare of 32 cycles, and the codes move at the start of
   the burst after the jump's search, where a failing check toggles edge_sel
   and checks again, and a lane that errs on both (checked a third time on
   the first) fails. The quarter is known only to one either way within an
   edge_sel, so the check stays the guard: with the old crossing and the new
   jump, lane 13's check toggled edge_sel before the settling search and no
   user word was lost (that run missed DR-7 on lane 8 by 0.5 ps). With both
   changes the ramp passes on both sets of tables, and the model's tracking
   skew is unchanged (17.9 ps at fast, 11.4 ps at slow and 11.1 ps at
   typical on the extracted tables).

8.10 Quadrature left by training
   With notes 8.8 and 8.9 in, tracking_ramp missed its DR-7 comparison on
   one lane of the extracted tables by 0.14 ps and on two lanes of the
   schematic ones. Training left lanes up to 3.5 codes from quadrature,
   mostly where deskew moved a pair a whole UI with a code difference
   measured a UI away, and the first bursts moved each line up to two codes
   to its offset in 64ths. The I/Q step now measures such a pair again a UI
   nearer the middle, Q - I takes the mean of the marks and of the two
   windows' middles, and the offsets are held in 256ths between the means
   of four edge searches. Lanes now leave training within 1.2 codes. The
   bench passes on the extracted tables with 0.47 ps left on the closest
   lane, and on the schematic tables misses on two lanes by up to 1.33 ps,
   because tracking's own scatter of about a code on either line is the
   size of the allowance (``doc/logic.rst``, section 9.2).

9. Layout of the delay pair
===========================

9.1 Kit LVS reader
   The kit's KLayout LVS deck reads a MOS device only from an M line, not
   from an X line that calls sg13_lv_nmos, and takes an inline ``$``
   comment as more nodes. The first run stopped on a pin-count mismatch,
   because a comment named phase_buffer, and the second compared the layout
   with an empty schematic. ``make klayout_lvs`` now hands the deck a copy of
   the schematic with the comments removed and an M before each MOS line.

9.2 LVS script that passes on a mismatch
   ``run_lvs.py`` exits with 0 and prints a pass when KLayout stops on an
   error or the netlists differ. The make target reads the match message
   from the deck's log, so a missing log fails too.

9.3 Poly and metal slivers
   On one-finger switches the code poly strap stopped 0.07 um short of its
   contact pad, and left a 0.089 um2 sliver (Gat.b, Gat.e). The gate strips
   of one-finger decaps and the M2 code strips of one-cell groups were under
   the minimum area (M1.d, M2.d). The strap now runs into the pad, and the
   strips were lengthened.

9.4 Spacing in the phase buffer and at the cell ends
   A via pad of the ibuf track sat 0.155 um from the M1 wire between ibar
   and ibuf (M1.b), and the vias at the cell ends were on a 0.3 um pitch
   (V1.b, M2.b, M2.e). The tracks moved to 0.45 um either side, the vss
   joints at the ends went up to Metal3, and both supplies got Metal2
   copies that carry one via row.

9.5 Stacked pairs
   The Metal3 joints at the cell ends stopped 0.1 um inside the cell, so two
   stacked pairs left a 0.2 um gap. They now run to the edge, and three
   stacked pairs pass the kit's DRC deck.

9.6 Extracted lines not monotonic
   The layout draws each group of load cells as one multi-finger transistor
   pair. Small groups then have unshared diffusions (0.1005 um2 of switch
   source a finger at one cell against 0.057 um2 at 64), only groups of 8
   cells or more split their capacitors across the tie strip, and the wiring
   of a cell's internal node runs from 0.515 to 0.631 fF. Its coupling to
   the loaded node, which loads the node through the capacitor even with the
   switch off, runs from 48 to 80 aF. Bits 5 to 8 come out about 4 %
   heavier a cell than bits 2 to 4, so at typical the step 255 to 256 is
   -1.1 ps and the steps at 31 to 32 and its repeats reach 7.4 ps
   (``make delaypair_extracted``, typical and fast). This is not mended, and
   the monotonic row stays pending.

9.7 Identical load cells, and the full code at slow
   A second layout drew every load cell alike at a 1.40 um pitch, with its
   own diffusions, a metal-only copy at each end of a row, the group's join
   on poly stopped short at group ends, the node strap on Metal2 and the
   code lines on Metal4 behind vss shields. Per cell the internal node
   carried 474 aF within 0.1 %, and at typical every carry step was positive
   (1.45 to 3.22 ps, ``delaypair_carries`` of benches/delay_extracted.toml).
   The block grew from 8043 to 16295 um2, the unshared switch drains and the
   longer strap put about 3 fF more on each loaded node, and at slow the
   full code no longer passed the clock: with code 511 held, b2 rose only to
   0.675 V in a half period and b4 stayed low. The first layout went back
   in. The cells must be made alike together with stronger pull-ups in the
   loaded stages (the 4 um pmos is the slow side at slow and 125 C), which
   changes the schematic and its range at fast.

9.8 Magic and KLayout disagreed on the code pins
   In the second layout Magic merged stacked Via3s at a 0.41 um pitch into
   one and shorted neighbouring code lines in its extraction, while
   KLayout's LVS matched. Vias closer than 0.22 um are one to Magic, so pin
   vias must be staggered.

9.9 Loaded nodes above the estimate
   Each loaded node extracts at 15.6 to 15.8 fF against the 4 fF of the
   schematic's estimate. For a2 that is 6.5 fF to its own load cells, 6.0 fF
   to the code lines, 3.1 fF to the supplies and 0.2 fF to other signals.
   Most of it comes from the 128 source and drain strips of the 0.15 um
   switch fingers, not from the 42 um node strap, and moving the code lines
   off the switch rows saved only 0.4 fF. The load is fixed, not switched,
   so it adds to every code's delay and the range grows: 3.05 UI at typical
   against 2.83 UI on the schematic.

9.10 Ten times the devices after extraction
   Magic writes every finger as a device of its own, 4336 against the
   schematic's 354 instances, and a transient costs about ten times as much.
   ``make extracted`` merges parallel fingers into one device with m equal
   to their count (``wadiq/fingers.py``). Junction areas and perimeters are
   summed and shared out again and every capacitor is kept, so the merged
   netlist is the same circuit. Both configurations simulate it as their
   own extraction, which signoff matches against the schematic.

9.11 Time step of the sweep on the extracted pair
   A 20 ps maximum step saved 28 % of the time points, but on the extracted
   pair at slow, codes 384 to 511, the two equal lines read up to 13.2 ps
   apart and single steps scattered from -13 to 17 ps. At 10 ps they agree
   within 1.5 ps. Gear integration at 20 ps gave 6.0 ps and took as many
   points as the trapezoidal rule at 10 ps. The sweep keeps 10 ps.

9.12 Pilot of the sweep
   The pilot measured code 511 four periods after a change from code 0, and
   on the extracted pair at slow that change swallowed a pulse, which put
   the estimate of code 511 a whole period late and stopped the sweep. The
   pilot now holds code 0 on line I and code 511 on line Q from the
   operating point, and pairs edges through each line's turn node, because
   each segment takes less than a period at every code. A held code 511
   swallows its first few pulses too, so the pilot measures late, on the
   ninth edge, and checks that its last two edges agree within 5 ps.

9.13 The extracted pair in the lane
   The lane at slow on the extracted pair met the eye (0 errors in 523
   bits, 383.6 mV by 0.9788 UI), but three things keep the pair out of the
   lane's configuration. The characterisation pairs edges by count, and on
   the extracted pair at slow the change to code 511 swallowed a pulse and
   stopped it; following each edge node by node (a1, a3, turn, b2, b4, then
   the phase output) with a 4 ns tail mended that on a trial. On tables of
   the extracted pair the logic bench's drift ramp lost 3 user words on one
   lane at its one-UI jump. And the tracking checks sit near their limits:
   measuring the full code one edge later moved its knot at slow by 3.6 ps
   and the model's tracking skew there from 18.5 to 22.9 ps against 20,
   and a change of 0.4 % in the sampler's aperture, from the order of the
   cells in the netlist, failed two lanes of the drift ramp's Q check. At
   slow process and -40 C a deck of the whole pair also needs the 1 pS
   shunt of the crossed-corner decks for its operating point.
   The pair went into the lane once these were mended (notes 8.8 to 8.10,
   9.15 to 9.17), and the lane at slow met the eye rows on it.

9.14 Coupling between code lines
   Neighbouring code lines couple about 93 fF a pair over the cell's length,
   and each code input carries 114 to 288 fF of wiring. Through its 1 kohm
   driver a code line settles in well under 1 ns, and a change of one bit
   kicks its neighbours for about as long. The benches hold the codes
   static during a measured edge, as training does. The tracking's single
   code moves between bursts were not simulated on transistors with this
   coupling.

9.15 Estimated wires out of the cell files
   The lane now simulates the extracted pair, and the pair's configuration
   runs LVS against the cell files as they stand, where an estimated wire
   capacitor counts as an ideal element. The 24 estimates moved from
   ``delay_line.sp`` and ``phase_buffer.sp`` to ``delay_pair_wires.sp``,
   which only the schematic view reads (``python -m wadiq.wires`` writes
   it into ``build/spice/delay_pair_schematic.sp`` for
   ``benches/delay.toml``, the crossed corners and the retimer's benches).
   A capacitor left in a cell file now stops the netlist generator instead
   of being dropped. The two decks of the pair's own rows drive the whole
   pair and time the phases from each line's output (out_i, out_q), a net
   that both views name alike.

9.16 Edges followed node by node
   The characterisation paired the k-th clock edge with the k-th edge at
   b4 and at the phase output. On the extracted pair at slow the change to
   code 511 swallowed a pulse, and every later edge was read one period
   late. Each edge is now followed through a1, a3, turn, b2 and b4 to its
   phase, each node's first edge after the one before, and a hop longer
   than a period marks that edge lost. The run has 4 ns of tail, so the
   full code's edge arrives inside it at slow.

9.17 Clock path windows after a code switch
   On the extracted pair at fast the clock path bench stopped with ph0
   edges 4.1 ps off one period in its second window. Each code line carries
   about 1 pF (the switch gates, the decaps and 114 to 288 fF of wiring)
   through its 1 kohm driver, and after the switch between the two code
   sets the ph0 edges came 17, 26, 20, 4.1 and 0.9 ps early. The second
   window opened three periods after the first one ended, on the fourth of
   those edges. It now opens five periods after, which the logic's 12
   clk320 cycles of settling after a code change cover many times over.
