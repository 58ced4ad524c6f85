* =============================================================================
* clock_rx.sp  receive side of the forwarded I and Q clock lanes
* =============================================================================

.subckt clock_rx pad_i pad_q
+ ri0 ri1 ri2 ri3 ri4 ri5 rq0 rq1 rq2 rq3 rq4 rq5
+ ck_i ck_q rxclk320 vdd vss

* -----------------------------------------------------------------------------
* I lane
* -----------------------------------------------------------------------------
xesd_i    pad_i vdd vss                          pad_esd
xterm_i   pad_i vss                              rx_term
xdac_i    ri0 ri1 ri2 ri3 ri4 ri5 vref_i vdd vss ref_dac
xamp_i    pad_i vref_i ampp_i ampn_i vdd vss     rx_amp
xconv_i   ampp_i ampn_i conv_i vdd vss           clock_converter
xbuf_i    conv_i ck_i vdd vss                    clock_buffer
xother_i  ck_i vdd vss                           delay_line_load m=15
xdivider  ck_i rxclk320 vdd vss                  clock_divider

* -----------------------------------------------------------------------------
* Q lane
* -----------------------------------------------------------------------------
xesd_q    pad_q vdd vss                          pad_esd
xterm_q   pad_q vss                              rx_term
xdac_q    rq0 rq1 rq2 rq3 rq4 rq5 vref_q vdd vss ref_dac
xamp_q    pad_q vref_q ampp_q ampn_q vdd vss     rx_amp
xconv_q   ampp_q ampn_q conv_q vdd vss           clock_converter
xbuf_q    conv_q ck_q vdd vss                    clock_buffer
xother_q  ck_q vdd vss                           delay_line_load m=15
* A second divider puts the same load on ck_q as the port's divider puts on
* ck_i. Without it the Q clock's duty came out 4 ps longer than I's, which
* goes straight into the falling pair's I/Q error. Its output is unused.
xdummy_q  ck_q spare320 vdd vss                  clock_divider

.ends clock_rx
