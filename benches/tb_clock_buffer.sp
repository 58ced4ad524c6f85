clock_buffer delay, rise-fall skew, far-end edges and power
* =============================================================================
* tb_clock_buffer.sp  port clock buffer with the 16-lane load
* =============================================================================

.param period = 1562.5p
.param edge   = 40p

vdd    vdd    0 {vdd}
vddbuf vddbuf 0 {vdd}

* -----------------------------------------------------------------------------
* Converter output, 640 MHz
* -----------------------------------------------------------------------------
vsrc   src    0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rsrc   src    in 50

* -----------------------------------------------------------------------------
* Buffer and load
* -----------------------------------------------------------------------------
xbuf   in     out vddbuf 0 clock_buffer
xpair  out    0   ph0 ph1 ph2 ph3 code code code code code code code code code
+      code code code code code code code code code vdd 0 delay_pair $ this lane's pair, line I
rcode  code   0   10k                    $ code 0
xother out    vdd 0 delay_line_load m=15 $ the other 15 lanes
xdiv   out    rxclk320 vdd 0 clock_divider
cport  rxclk320 0 55f                    $ rxclk320 pins of 16 lanes (3 fF) and the logic

.control
tran 5p 12.5n
let vhalf = v(vdd)[0] / 2
let v20 = 0.2 * v(vdd)[0]
let v80 = 0.8 * v(vdd)[0]
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]
meas tran delay_rise trig v(in) val=$&vhalf rise=5 targ v(out) val=$&vhalf rise=5
meas tran delay_fall trig v(in) val=$&vhalf fall=5 targ v(out) val=$&vhalf fall=5
meas tran out_rise trig v(out) val=$&v20 rise=5 targ v(out) val=$&v80 rise=5
meas tran out_fall trig v(out) val=$&v80 fall=5 targ v(out) val=$&v20 fall=5
meas tran out_rise_full trig v(out) val=$&v10 rise=5 targ v(out) val=$&v90 rise=5
meas tran out_fall_full trig v(out) val=$&v90 fall=5 targ v(out) val=$&v10 fall=5
meas tran high_in trig v(in) val=$&vhalf rise=5 targ v(in) val=$&vhalf fall=5
meas tran high_out trig v(out) val=$&vhalf rise=5 targ v(out) val=$&vhalf fall=5
meas tran supply avg i(vddbuf) from=6.25n to=12.5n
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let rise_fall_skew_ps = (delay_rise - delay_fall) * 1e12
let duty_error_ps = (high_out - high_in) * 1e12
let far_rise_ps = out_rise * 1e12
let far_fall_ps = out_fall * 1e12
let far_rise_10_90_ps = out_rise_full * 1e12
let far_fall_10_90_ps = out_fall_full * 1e12
let power_mw = -supply * v(vdd)[0] * 1e3
print delay_rise_ps delay_fall_ps rise_fall_skew_ps duty_error_ps
print far_rise_ps far_fall_ps far_rise_10_90_ps far_fall_10_90_ps power_mw
.endc
.end
