tb_clock_converter
* =============================================================================
* tb_clock_converter.sp  duty cycle of the received clock after conversion
* =============================================================================

.param period=1562.5p edge=80p

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd     vdd    0     {vdd}
vddconv vddc   0     {vdd}
vss     vss    0     0

* -----------------------------------------------------------------------------
* Pad: 50 ohm driver, 50 ohm termination and 200 fF of pad and ESD
* -----------------------------------------------------------------------------
vclock  drive  0     pulse(0 1.0 500p {edge} {edge} {period/2-edge} {period})
rsource drive  pad   50
rterm   pad    0     50
cpad    pad    0     200f

* -----------------------------------------------------------------------------
* Reference at mid swing, where duty trim leaves it, so the figure holds only
* the error of rx_amp and the converter
* -----------------------------------------------------------------------------
vref    refs   0     0.25
rref    refs   vref  50

xamp    pad    vref  ampp ampn vdd vss rx_amp
xconv   ampp   ampn  out  vddc vss clock_converter
cbuffer out    0     20f $ clock_buffer input, assumed

.control
tran 5p 12n
let vsupply = v(vdd)[0]
let half = vsupply/2
let low = 0.2*vsupply
let high = 0.8*vsupply
set half = $&half
set low = $&low
set high = $&high

* -----------------------------------------------------------------------------
* Duty over four cycles after start-up
* -----------------------------------------------------------------------------


meas tran rise3 when v(out)=$half rise=3
meas tran fall3 when v(out)=$half fall=3
meas tran rise4 when v(out)=$half rise=4
meas tran fall4 when v(out)=$half fall=4
meas tran rise5 when v(out)=$half rise=5
meas tran fall5 when v(out)=$half fall=5
meas tran rise6 when v(out)=$half rise=6
meas tran fall6 when v(out)=$half fall=6
let high_ps = ((fall3-rise3)+(fall4-rise4)+(fall5-rise5)+(fall6-rise6))/4*1e12
let duty_error_ps = high_ps-781.25
let period_ps = (rise6-rise3)/3*1e12

* -----------------------------------------------------------------------------
* Pad to output delay and output edges
* -----------------------------------------------------------------------------
meas tran padrise when v(pad)=0.25 rise=3
meas tran padfall when v(pad)=0.25 fall=3
let delay_rise_ps = (rise3-padrise)*1e12
let delay_fall_ps = (fall3-padfall)*1e12
meas tran rise_time trig v(out) val=$low rise=4 targ v(out) val=$high rise=4
meas tran fall_time trig v(out) val=$high fall=4 targ v(out) val=$low fall=4
let rise_time_ps = rise_time*1e12
let fall_time_ps = fall_time*1e12
meas tran supply avg i(vddconv) from=3n to=9.25n
let converter_ma = -supply*1000
print duty_error_ps high_ps period_ps delay_rise_ps delay_fall_ps rise_time_ps fall_time_ps converter_ma
.endc

.end
