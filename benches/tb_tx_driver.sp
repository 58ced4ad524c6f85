tx_driver output resistance, level, edges and power
* =============================================================================
* tb_tx_driver.sp  output resistance, level, edges and power
* =============================================================================

.param ui   = 390.625p
.param edge = 40p

vdd      vdd       0 {vdd}
vtoggle  vdd_tog   0 {vdd}

* -----------------------------------------------------------------------------
* Static states
* -----------------------------------------------------------------------------
rhigh    vdd       in_high 1k
rlow     0         in_low  1k

xhigh    in_high   pad_high vdd 0 tx_driver
xesdhigh pad_high  vdd 0 pad_esd
rhighln  pad_high  0 50                     $ matched line into rx_term

xforceh  in_high   pad_fh vdd 0 tx_driver
vforceh  pad_fh    0 dc 0.55
xforcel  in_low    pad_fl vdd 0 tx_driver
vforcel  pad_fl    0 dc 0

* -----------------------------------------------------------------------------
* 1010 pattern
* -----------------------------------------------------------------------------
vsource  source    0 pulse(0 {vdd} {1n-edge/2} {edge} {edge} {ui-edge} {2*ui})
rsource  source    in 50
xtoggle  in        pad vdd_tog 0 tx_driver
xesd     pad       vdd 0 pad_esd
rline    pad       0 50                     $ matched line into rx_term

.control
op
let level = v(pad_high)
set high = $&level
echo "high_level_v = $high"

* Output resistance from a 10 mV step at each level
alter vforceh dc = $high
alter vforcel dc = -0.005
op
let current_high = i(vforceh)
let current_low = i(vforcel)
set ih = $&current_high
set il = $&current_low
let stepped = $high + 0.01
alter vforceh dc = $&stepped
alter vforcel dc = 0.005
op
let rout_high_ohm = 0.01 / ($ih - i(vforceh))
let rout_low_ohm = 0.01 / ($il - i(vforcel))
print rout_high_ohm rout_low_ohm

* Edges, delays and power of the third cycle
alter vforceh dc = 0.55
alter vforcel dc = 0
tran 5p 6n
let vhalf = v(vdd)[0] / 2
let v20 = 0.2 * $high
let v50 = 0.5 * $high
let v80 = 0.8 * $high
meas tran pad_rise trig v(pad) val=$&v20 rise=3 targ v(pad) val=$&v80 rise=3
meas tran pad_fall trig v(pad) val=$&v80 fall=3 targ v(pad) val=$&v20 fall=3
meas tran delay_rise trig v(in) val=$&vhalf rise=3 targ v(pad) val=$&v50 rise=3
meas tran delay_fall trig v(in) val=$&vhalf fall=3 targ v(pad) val=$&v50 fall=3
meas tran supply avg i(vtoggle) from=2.5625n to=4.125n
let pad_rise_ps = pad_rise * 1e12
let pad_fall_ps = pad_fall * 1e12
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let rise_fall_skew_ps = delay_rise_ps - delay_fall_ps
let power_1010_mw = -supply * v(vdd)[0] * 1e3
print pad_rise_ps pad_fall_ps delay_rise_ps delay_fall_ps rise_fall_skew_ps power_1010_mw
.endc
.end
