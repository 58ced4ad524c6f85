tx_mux pattern and output edge
* =============================================================================
* tb_tx_mux.sp  pattern and output edge into the driver
* =============================================================================

.param ui    = 390.625p
.param edge  = 40p
.param start = 1n

vdd   vdd  0 {vdd}

* -----------------------------------------------------------------------------
* Phases at 0, 90, 180 and 270 degrees
* -----------------------------------------------------------------------------
vp0 ps0 0 pulse(0 {vdd} {start+0*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp1 ps1 0 pulse(0 {vdd} {start+1*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp2 ps2 0 pulse(0 {vdd} {start+2*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp3 ps3 0 pulse(0 {vdd} {start+3*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
rp0 ps0 ph0 50
rp1 ps1 ph1 50
rp2 ps2 ph2 50
rp3 ps3 ph3 50

* -----------------------------------------------------------------------------
* Data, PRBS-7 bits 0 to 63, each bit set 100 ps after its launch phase
* -----------------------------------------------------------------------------
vd0 ds0 0 pwl(
+ 0.0000p 0  6548.7500p 0  6588.7500p {vdd}  8111.2500p {vdd}  8151.2500p 0
+ 9673.7500p 0  9713.7500p {vdd}  12798.7500p {vdd}  12838.7500p 0  15923.7500p 0
+ 15963.7500p {vdd}  20611.2500p {vdd}  20651.2500p 0  22173.7500p 0  22213.7500p {vdd}
+ 23736.2500p {vdd}  23776.2500p 0  25298.7500p 0  25338.7500p {vdd}
+ )
vd1 ds1 0 pwl(
+ 0.0000p 0  6939.3750p 0  6979.3750p {vdd}  8501.8750p {vdd}  8541.8750p 0
+ 11626.8750p 0  11666.8750p {vdd}  13189.3750p {vdd}  13229.3750p 0  16314.3750p 0
+ 16354.3750p {vdd}  19439.3750p {vdd}  19479.3750p 0  21001.8750p 0  21041.8750p {vdd}
+ 24126.8750p {vdd}  24166.8750p 0  25689.3750p 0  25729.3750p {vdd}
+ )
vd2 ds2 0 pwl(
+ 0.0000p 0  4205.0000p 0  4245.0000p {vdd}  5767.5000p {vdd}  5807.5000p 0
+ 8892.5000p 0  8932.5000p {vdd}  10455.0000p {vdd}  10495.0000p 0  12017.5000p 0
+ 12057.5000p {vdd}  16705.0000p {vdd}  16745.0000p 0  18267.5000p 0  18307.5000p {vdd}
+ 22955.0000p {vdd}  22995.0000p 0  26080.0000p 0  26120.0000p {vdd}
+ )
vd3 ds3 0 pwl(
+ 0.0000p 0  12408.1250p 0  12448.1250p {vdd}  13970.6250p {vdd}  14010.6250p 0
+ 21783.1250p 0  21823.1250p {vdd}  24908.1250p {vdd}  24948.1250p 0
+ )
rd0 ds0 d0 50
rd1 ds1 d1 50
rd2 ds2 d2 50
rd3 ds3 d3 50

* -----------------------------------------------------------------------------
* Mux and its load
* -----------------------------------------------------------------------------
xdut  d0 d1 d2 d3 ph0 ph1 ph2 ph3 out vdd 0 tx_mux
xdrv  out pad vdd 0 tx_driver
xesd  pad vdd 0 pad_esd
rline pad 0 50                            $ matched line into rx_term

.control
tran 5p 28n

* Group 0 opens with ph0 at 2.5625 ns
let first = 2.5625e-9
let ui = 390.625e-12
let vhalf = v(vdd)[0] / 2
let v20 = 0.2 * v(vdd)[0]
let v80 = 0.8 * v(vdd)[0]
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
+ 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0

* Delay from each window opening to a change at the output
let rise_min = 1
let rise_max = 0
let fall_min = 1
let fall_max = 0
let j = 1
while j < 64
  let open = first + j * ui
  if sent[j] gt sent[j - 1]
    meas tran delay trig at=$&open targ v(out) val=$&vhalf rise=1 from=$&open
    let rise_min = min(rise_min, delay)
    let rise_max = max(rise_max, delay)
  end
  if sent[j] lt sent[j - 1]
    meas tran delay trig at=$&open targ v(out) val=$&vhalf fall=1 from=$&open
    let fall_min = min(fall_min, delay)
    let fall_max = max(fall_max, delay)
  end
  let j = j + 1
end
let delay_rise_ps = rise_min * 1e12
let delay_fall_ps = fall_min * 1e12
let rise_spread_ps = (rise_max - rise_min) * 1e12
let fall_spread_ps = (fall_max - fall_min) * 1e12
print delay_rise_ps delay_fall_ps rise_spread_ps fall_spread_ps

* Edges at the driver input, worst of three
let out_rise_ps = 0
let out_fall_ps = 0
foreach n 1 2 3
  meas tran edge_rise trig v(out) val=$&v20 rise=$n targ v(out) val=$&v80 rise=$n from=$&first
  meas tran edge_fall trig v(out) val=$&v80 fall=$n targ v(out) val=$&v20 fall=$n from=$&first
  let out_rise_ps = max(out_rise_ps, edge_rise * 1e12)
  let out_fall_ps = max(out_fall_ps, edge_fall * 1e12)
end
print out_rise_ps out_fall_ps

* Pattern at the mux output, sampled mid-bit
let lag = (rise_min + fall_min) / 2
let pattern_errors = 0
let j = 0
while j < 64
  let when = first + (j + 0.5) * ui + lag
  meas tran level find v(out) at=$&when
  let pattern_errors = pattern_errors + abs((level gt vhalf) - sent[j])
  let j = j + 1
end
let pattern_bits = j
print pattern_errors pattern_bits
.endc
.end
