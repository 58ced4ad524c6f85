tx_retimer setup, hold and bit order
* =============================================================================
* tb_tx_retimer.sp  setup, hold and bit order into the mux
* =============================================================================

.param ui    = 390.625p
.param edge  = 40p
.param start = 1n

vdd   vdd  0 {vdd}
vddr  vddr 0 {vdd}
vddm  vddm 0 {vdd}

* -----------------------------------------------------------------------------
* Phases at 0, 90, 180 and 270 degrees, clk320 with ph0 every other cycle
* -----------------------------------------------------------------------------
vp0 ps0 0 pulse(0 {vdd} {start+0*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp1 ps1 0 pulse(0 {vdd} {start+1*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp2 ps2 0 pulse(0 {vdd} {start+2*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vp3 ps3 0 pulse(0 {vdd} {start+3*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vck cks 0 pulse(0 {vdd} {start-edge/2}      {edge} {edge} {4*ui-edge} {8*ui})
rp0 ps0 ph0    50
rp1 ps1 ph1    50
rp2 ps2 ph2    50
rp3 ps3 ph3    50
rck cks clk320 50

* -----------------------------------------------------------------------------
* Bytes from the logic, 200 ps after each clk320 edge
* -----------------------------------------------------------------------------
* A byte of zeros leads PRBS-7 bits 0 to 63, first bit in d0.
vd0 ds0 0 pwl(
+ 0.0000p 0  13680.0000p 0  13720.0000p {vdd}  16805.0000p {vdd}  16845.0000p 0
+ 19930.0000p 0  19970.0000p {vdd}  23055.0000p {vdd}  23095.0000p 0
+ )
vd1 ds1 0 pwl(
+ 0.0000p 0  13680.0000p 0  13720.0000p {vdd}  16805.0000p {vdd}  16845.0000p 0
+ 19930.0000p 0  19970.0000p {vdd}  26180.0000p {vdd}  26220.0000p 0
+ )
vd2 ds2 0 pwl(
+ 0.0000p 0  10555.0000p 0  10595.0000p {vdd}  26180.0000p {vdd}  26220.0000p 0
+ )
vd3 ds3 0 pwl(
+ 0.0000p 0  13680.0000p 0  13720.0000p {vdd}  16805.0000p {vdd}  16845.0000p 0
+ 23055.0000p 0  23095.0000p {vdd}  26180.0000p {vdd}  26220.0000p 0
+ )
vd4 ds4 0 pwl(
+ 0.0000p 0  7430.0000p 0  7470.0000p {vdd}  13680.0000p {vdd}  13720.0000p 0
+ 16805.0000p 0  16845.0000p {vdd}
+ )
vd5 ds5 0 pwl(
+ 0.0000p 0  7430.0000p 0  7470.0000p {vdd}  10555.0000p {vdd}  10595.0000p 0
+ 16805.0000p 0  16845.0000p {vdd}  19930.0000p {vdd}  19970.0000p 0  23055.0000p 0
+ 23095.0000p {vdd}
+ )
vd6 ds6 0 pwl(
+ 0.0000p 0  4305.0000p 0  4345.0000p {vdd}  7430.0000p {vdd}  7470.0000p 0
+ 13680.0000p 0  13720.0000p {vdd}  16805.0000p {vdd}  16845.0000p 0  19930.0000p 0
+ 19970.0000p {vdd}  23055.0000p {vdd}  23095.0000p 0  26180.0000p 0  26220.0000p {vdd}
+ )
vd7 ds7 0 pwl(
+ 0.0000p 0  23055.0000p 0  23095.0000p {vdd}  26180.0000p {vdd}  26220.0000p 0
+ )
rd0 ds0 d0 200                           $ logic flop output
rd1 ds1 d1 200
rd2 ds2 d2 200
rd3 ds3 d3 200
rd4 ds4 d4 200
rd5 ds5 d5 200
rd6 ds6 d6 200
rd7 ds7 d7 200

* -----------------------------------------------------------------------------
* Retimer and its load
* -----------------------------------------------------------------------------
xdut  d0 d1 d2 d3 d4 d5 d6 d7 clk320 ph0 ph1 ph2 ph3 q0 q1 q2 q3 vddr 0 tx_retimer
xmux  q0 q1 q2 q3 ph0 ph1 ph2 ph3 out vddm 0 tx_mux
xdrv  out pad vdd 0 tx_driver
xesd  pad vdd 0 pad_esd
rline pad 0 50                            $ matched line into rx_term

.control
tran 5p 32n
let ui = 390.625e-12
let vhalf = v(vdd)[0] / 2
compose sent values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1
+ 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0

* Serial order at the mux output, bit 0 opens 4 UI after the clk320 edge
let first = 1e-9 + 4 * ui
let open = first + 14 * ui
meas tran lag trig at=$&open targ v(out) val=$&vhalf rise=1 from=$&open
let order_errors = 0
let j = 0
while j < length(sent)
  let when = first + (j + 0.5) * ui + lag
  meas tran level find v(out) at=$&when
  let order_errors = order_errors + abs((level gt vhalf) - sent[j])
  let j = j + 1
end
let order_bits = j
print order_errors order_bits

* Setup to the window opening on ph(k) and hold from the previous window
* closing on ph(k+1), for every change of q(k) after the leading byte
set next = ( 1 2 3 0 )
let begin = 1e-9 + 8 * ui
let setup_min_ps = 1e3
let hold_min_ps = 1e3
foreach k 0 1 2 3
  let index = $k + 1
  set closing = $next[$&index]
  let changes = 0
  let i = 2
  while 4 * i + $k < length(sent)
    let changes = changes + abs(sent[4 * i + $k] - sent[4 * i + $k - 4])
    let i = i + 1
  end
  let setup = 1
  let hold = 1
  let n = 1
  while n le changes
    meas tran change when v(q$k)=$&vhalf cross=$&n td=$&begin
    meas tran opening when v(ph$k)=$&vhalf rise=1 td=$&change
    let before = change - 2 * ui
    meas tran closing when v(ph$closing)=$&vhalf rise=1 td=$&before
    let setup = min(setup, opening - change)
    let hold = min(hold, change - closing)
    let n = n + 1
  end
  let setup_q{$k}_ps = setup * 1e12
  let hold_q{$k}_ps = hold * 1e12
  let changes_q$k = changes
  print setup_q{$k}_ps hold_q{$k}_ps changes_q$k
  let setup_min_ps = min(setup_min_ps, setup * 1e12)
  let hold_min_ps = min(hold_min_ps, hold * 1e12)
end
print setup_min_ps hold_min_ps

* Supply power over the PRBS bytes
let to = begin + 64 * ui
meas tran supply_retimer avg i(vddr) from=$&begin to=$&to
meas tran supply_mux avg i(vddm) from=$&begin to=$&to
let power_retimer_mw = -supply_retimer * v(vdd)[0] * 1e3
let power_mux_mw = -supply_mux * v(vdd)[0] * 1e3
print power_retimer_mw power_mux_mw
.endc
.end
