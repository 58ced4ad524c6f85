* =============================================================================
* lane_rx.sp  receive side of one data lane
* =============================================================================

.subckt lane_rx pad ck_i ck_q rxclk320 edge_sel
+ r0 r1 r2 r3 r4 r5
+ ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+ byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 vdd vss

* -----------------------------------------------------------------------------
* Pad and amplifier
* -----------------------------------------------------------------------------
xesd      pad vdd vss                            pad_esd
xterm     pad vss                                rx_term
xdac      r0 r1 r2 r3 r4 r5 vref vdd vss         ref_dac
xamp      pad vref outp outn vdd vss             rx_amp

* -----------------------------------------------------------------------------
* Sampling phases
* -----------------------------------------------------------------------------
xpair     ck_i ck_q ph0 ph1 ph2 ph3
+         ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+         cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss delay_pair

* -----------------------------------------------------------------------------
* Samplers and retimer
* -----------------------------------------------------------------------------
xsample0  outp outn ph0 q0 qb0 vdd vss           sampler
xsample1  outp outn ph1 q1 qb1 vdd vss           sampler
xsample2  outp outn ph2 q2 qb2 vdd vss           sampler
xsample3  outp outn ph3 q3 qb3 vdd vss           sampler
xretimer  q0 q1 q2 q3 ph0 ph1 ph2 ph3 rxclk320 edge_sel
+         byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 vdd vss rx_retimer

.ends lane_rx
