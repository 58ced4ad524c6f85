clock_divider start states, delay, duty cycle and power
* =============================================================================
* tb_clock_divider.sp  divide-by-2 from both start states
* =============================================================================

.param period = 1562.5p
.param edge   = 40p

vdd    vdd    0 {vdd}
vdddiv vdddiv 0 {vdd}

* -----------------------------------------------------------------------------
* I clock from the clock buffer, first rising crossing at one period
* -----------------------------------------------------------------------------
vck    ck_src 0 pulse(0 {vdd} {period-edge/2} {edge} {edge} {period/2-edge} {period})
rck    ck_src ck 50

* -----------------------------------------------------------------------------
* One divider from each start state
* -----------------------------------------------------------------------------
xlow   ck     rx_low  vdddiv 0 clock_divider
xhigh  ck     rx_high vdd    0 clock_divider
cportl rx_low  0 55f                     $ rxclk320 pins of 16 lanes (3 fF) and the logic
cporth rx_high 0 55f                     $ rxclk320 pins of 16 lanes (3 fF) and the logic

.ic v(xlow.state)=0     v(xlow.latch)={vdd}  v(xlow.pre)={vdd}
.ic v(xhigh.state)={vdd} v(xhigh.latch)=0    v(xhigh.pre)={vdd}

.control
tran 5p 20n
let vhalf = v(vdd)[0] / 2
let v20 = 0.2 * v(vdd)[0]
let v80 = 0.8 * v(vdd)[0]
let per = 1562.5e-12
meas tran low_rise  when v(rx_low)=$&vhalf  rise=3
meas tran low_fall  when v(rx_low)=$&vhalf  fall=1 from=$&low_rise
meas tran low_next  when v(rx_low)=$&vhalf  rise=4
meas tran high_rise when v(rx_high)=$&vhalf rise=3
meas tran rx_rise trig v(rx_low) val=$&v20 rise=3 targ v(rx_low) val=$&v80 rise=3
meas tran rx_fall trig v(rx_low) val=$&v80 fall=3 targ v(rx_low) val=$&v20 fall=3
meas tran supply avg i(vdddiv) from=6.25n to=18.75n
let delay_rise_ps = (low_rise - per * floor(low_rise / per)) * 1e12
let delay_fall_ps = (low_fall - per * floor(low_fall / per)) * 1e12
let rx_period_ps = (low_next - low_rise) * 1e12
let high = low_fall - low_rise
let duty_error_ps = (high - per) * 1e12
let duty_cycle_pct = 100 * high / (low_next - low_rise)
let start_state_shift_ps = abs(high_rise - low_rise) * 1e12
let rx_rise_ps = rx_rise * 1e12
let rx_fall_ps = rx_fall * 1e12
let power_mw = -supply * v(vdd)[0] * 1e3
print delay_rise_ps delay_fall_ps rx_period_ps duty_cycle_pct duty_error_ps
print start_state_shift_ps rx_rise_ps rx_fall_ps power_mw
.endc
.end
