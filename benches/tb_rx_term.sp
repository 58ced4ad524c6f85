rx_term resistance
* =============================================================================
* tb_rx_term.sp  termination resistance at 0.3 V
* =============================================================================

vline line 0 dc 0.3
xdut  line 0 rx_term

.control
op
let rx_term_ohm = 0.3 / (-i(vline))
print rx_term_ohm
.endc
.end
