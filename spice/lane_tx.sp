* =============================================================================
* lane_tx.sp  transmit side of one data lane
* =============================================================================

.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 clk320 ph0 ph1 ph2 ph3 pad vdd vss
xretime d0 d1 d2 d3 d4 d5 d6 d7 clk320 ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss tx_retimer
xmux    q0 q1 q2 q3 ph0 ph1 ph2 ph3 out vdd vss                             tx_mux
xdrive  out pad vdd vss                                                     tx_driver
xesd    pad vdd vss                                                         pad_esd
.ends lane_tx
