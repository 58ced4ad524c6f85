tx clock lanes duty and quadrature
* =============================================================================
* tb_tx_clock.sp  forwarded I and Q clock lanes through mux and driver
* =============================================================================

.param ui    = 390.625p
.param edge  = 40p
.param start = 1n

vdd   vdd  0 {vdd}

* -----------------------------------------------------------------------------
* Phases at 45, 135, 225 and 315 degrees
* -----------------------------------------------------------------------------
vp0 ps0 0 pulse(0 {vdd} {start+0.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp1 ps1 0 pulse(0 {vdd} {start+1.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp2 ps2 0 pulse(0 {vdd} {start+2.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp3 ps3 0 pulse(0 {vdd} {start+3.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
rp0 ps0 ph0 50
rp1 ps1 ph1 50
rp2 ps2 ph2 50
rp3 ps3 ph3 50

* -----------------------------------------------------------------------------
* Fixed patterns, I = 1100 and Q = 0110
* -----------------------------------------------------------------------------
rhigh vdd  high 1k
rlow  0    low  1k

xmuxi high high low  low  ph0 ph1 ph2 ph3 outi vdd 0 tx_mux
xdrvi outi padi vdd 0 tx_driver
xesdi padi vdd 0 pad_esd
rlinei padi 0 50                          $ matched line into rx_term

xmuxq low  high high low  ph0 ph1 ph2 ph3 outq vdd 0 tx_mux
xdrvq outq padq vdd 0 tx_driver
xesdq padq vdd 0 pad_esd
rlineq padq 0 50                          $ matched line into rx_term

.control
tran 5p 8n

* Third cycle, I opens on ph0 and Q on ph1, high levels just before the falls
let period = 4 * 390.625e-12
let rise_i = 1e-9 + 0.5 * 390.625e-12 + 2 * period
let rise_q = rise_i + 390.625e-12
let fall_i = rise_i + period / 2
let fall_q = rise_q + period / 2
let settled_i = fall_i + 100e-12
let settled_q = fall_q + 100e-12
meas tran top_i find v(padi) at=$&settled_i
meas tran top_q find v(padq) at=$&settled_q
let mid_i = top_i / 2
let mid_q = top_q / 2

meas tran delay_i_rise trig at=$&rise_i targ v(padi) val=$&mid_i rise=1 from=$&rise_i
meas tran delay_i_fall trig at=$&fall_i targ v(padi) val=$&mid_i fall=1 from=$&fall_i
meas tran delay_q_rise trig at=$&rise_q targ v(padq) val=$&mid_q rise=1 from=$&rise_q
meas tran delay_q_fall trig at=$&fall_q targ v(padq) val=$&mid_q fall=1 from=$&fall_q

let i_rise_ps = delay_i_rise * 1e12
let i_fall_ps = delay_i_fall * 1e12
let q_rise_ps = delay_q_rise * 1e12
let q_fall_ps = delay_q_fall * 1e12
let i_rise_fall_ps = i_rise_ps - i_fall_ps
let q_rise_fall_ps = q_rise_ps - q_fall_ps
let iq_delay_difference_ps = q_rise_ps - i_rise_ps
print i_rise_ps i_fall_ps q_rise_ps q_fall_ps i_rise_fall_ps q_rise_fall_ps iq_delay_difference_ps
.endc
.end
