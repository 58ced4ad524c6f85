tx lane end to end with PRBS-7
* =============================================================================
* tb_tx_lane.sp  PRBS-7 bytes to the pad through lane_tx
* =============================================================================

.include spice/lane_tx.sp

.param ui    = 390.625p
.param edge  = 40p
.param start = 1n

vdd   vdd  0 {vdd}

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
* A byte of zeros leads PRBS-7 bits 0 to 127, first bit in d0.
vd0 ds0 0 pwl(
+ 0.0000p 0  13680.0000p 0  13720.0000p {vdd}  16805.0000p {vdd}  16845.0000p 0
+ 19930.0000p 0  19970.0000p {vdd}  23055.0000p {vdd}  23095.0000p 0  32430.0000p 0
+ 32470.0000p {vdd}  44930.0000p {vdd}  44970.0000p 0  51180.0000p 0  51220.0000p {vdd}
+ )
vd1 ds1 0 pwl(
+ 0.0000p 0  13680.0000p 0  13720.0000p {vdd}  16805.0000p {vdd}  16845.0000p 0
+ 19930.0000p 0  19970.0000p {vdd}  26180.0000p {vdd}  26220.0000p 0  32430.0000p 0
+ 32470.0000p {vdd}  41805.0000p {vdd}  41845.0000p 0  44930.0000p 0  44970.0000p {vdd}
+ 48055.0000p {vdd}  48095.0000p 0  51180.0000p 0  51220.0000p {vdd}
+ )
vd2 ds2 0 pwl(
+ 0.0000p 0  10555.0000p 0  10595.0000p {vdd}  26180.0000p {vdd}  26220.0000p 0
+ 29305.0000p 0  29345.0000p {vdd}  32430.0000p {vdd}  32470.0000p 0  44930.0000p 0
+ 44970.0000p {vdd}
+ )
vd3 ds3 0 pwl(
+ 0.0000p 0  13680.0000p 0  13720.0000p {vdd}  16805.0000p {vdd}  16845.0000p 0
+ 23055.0000p 0  23095.0000p {vdd}  26180.0000p {vdd}  26220.0000p 0  32430.0000p 0
+ 32470.0000p {vdd}  38680.0000p {vdd}  38720.0000p 0  41805.0000p 0  41845.0000p {vdd}
+ 48055.0000p {vdd}  48095.0000p 0  51180.0000p 0  51220.0000p {vdd}
+ )
vd4 ds4 0 pwl(
+ 0.0000p 0  7430.0000p 0  7470.0000p {vdd}  13680.0000p {vdd}  13720.0000p 0
+ 16805.0000p 0  16845.0000p {vdd}  29305.0000p {vdd}  29345.0000p 0  32430.0000p 0
+ 32470.0000p {vdd}  38680.0000p {vdd}  38720.0000p 0  48055.0000p 0  48095.0000p {vdd}
+ )
vd5 ds5 0 pwl(
+ 0.0000p 0  7430.0000p 0  7470.0000p {vdd}  10555.0000p {vdd}  10595.0000p 0
+ 16805.0000p 0  16845.0000p {vdd}  19930.0000p {vdd}  19970.0000p 0  23055.0000p 0
+ 23095.0000p {vdd}  32430.0000p {vdd}  32470.0000p 0  35555.0000p 0  35595.0000p {vdd}
+ 44930.0000p {vdd}  44970.0000p 0  51180.0000p 0  51220.0000p {vdd}
+ )
vd6 ds6 0 pwl(
+ 0.0000p 0  4305.0000p 0  4345.0000p {vdd}  7430.0000p {vdd}  7470.0000p 0
+ 13680.0000p 0  13720.0000p {vdd}  16805.0000p {vdd}  16845.0000p 0  19930.0000p 0
+ 19970.0000p {vdd}  23055.0000p {vdd}  23095.0000p 0  26180.0000p 0  26220.0000p {vdd}
+ 29305.0000p {vdd}  29345.0000p 0  32430.0000p 0  32470.0000p {vdd}
+ )
vd7 ds7 0 pwl(
+ 0.0000p 0  23055.0000p 0  23095.0000p {vdd}  26180.0000p {vdd}  26220.0000p 0
+ 41805.0000p 0  41845.0000p {vdd}  48055.0000p {vdd}  48095.0000p 0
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
* Lane into the line
* -----------------------------------------------------------------------------
xlane d0 d1 d2 d3 d4 d5 d6 d7 clk320 ph0 ph1 ph2 ph3 pad vdd 0 lane_tx
rline pad 0 50                            $ matched line into rx_term

.control
tran 5p 57n
let ui = 390.625e-12
let vhalf = v(vdd)[0] / 2
compose sent values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
+ 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0
+ 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1
+ 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0

* Latency from the clk320 edge to the first one of the stream (bit 14)
let first = 1e-9 + 4 * ui
let open = first + 14 * ui
meas tran top max v(pad) from=$&open to=57e-9
let middle = top / 2
meas tran lag trig at=$&open targ v(pad) val=$&middle rise=1 from=$&open
let latency_ps = (4 * ui + lag) * 1e12

* Serial order at the pad, sampled mid-bit
let order_errors = 0
let high_min = top
let low_max = 0
let j = 0
while j < length(sent)
  let when = first + (j + 0.5) * ui + lag
  meas tran level find v(pad) at=$&when
  let order_errors = order_errors + abs((level gt middle) - sent[j])
  if sent[j] gt 0.5
    let high_min = min(high_min, level)
  else
    let low_max = max(low_max, level)
  end
  let j = j + 1
end
let order_bits = j
let pad_high_min_mv = high_min * 1e3
let pad_low_max_mv = low_max * 1e3
print latency_ps order_errors order_bits pad_high_min_mv pad_low_max_mv

* Supply power over the 128 PRBS bits at the pad
let from = first + 8 * ui + lag
let to = from + 128 * ui
meas tran supply avg i(vdd) from=$&from to=$&to
let power_prbs_mw = -supply * v(vdd)[0] * 1e3
print power_prbs_mw
.endc
.end
