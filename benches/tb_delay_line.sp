delay line edges, range and power
* =============================================================================
* tb_delay_line.sp  line I of the delay pair: edges, range and power at three codes
* =============================================================================
* The pair is simulated as drawn (extracted) in the sign-off configuration, so
* the deck drives the whole pair and probes line I's output (out_i) inside it.
* Line Q runs at code 0 one UI behind, as in the lane. The 1 pS shunt on every
* node gives the slow corner in the cold an operating point.

.option rshunt=1e12

.param code = 0
.param bit0 = {floor(code/1)   - 2*floor(code/2)}
.param bit1 = {floor(code/2)   - 2*floor(code/4)}
.param bit2 = {floor(code/4)   - 2*floor(code/8)}
.param bit3 = {floor(code/8)   - 2*floor(code/16)}
.param bit4 = {floor(code/16)  - 2*floor(code/32)}
.param bit5 = {floor(code/32)  - 2*floor(code/64)}
.param bit6 = {floor(code/64)  - 2*floor(code/128)}
.param bit7 = {floor(code/128) - 2*floor(code/256)}
.param bit8 = {floor(code/256) - 2*floor(code/512)}

vdd      vdd    0      {vdd}
vpair    vpair  0      {vdd}

* -----------------------------------------------------------------------------
* Clocks I and Q through clock_buffer, with the other 15 lanes on each wire
* -----------------------------------------------------------------------------
vclk     src    0      pulse(0 {vdd} 100p 40p 40p 741.25p 1562.5p)
rclk     src    drive  50
xbuffer  drive  in     vdd    0 clock_buffer
xother   in     vdd    0      delay_line_load m=15
vsensein in     inline 0
vclkq    srcq   0      pulse(0 {vdd} 490.625p 40p 40p 741.25p 1562.5p)
rclkq    srcq   driveq 50
xbufferq driveq inq    vdd    0 clock_buffer
xotherq  inq    vdd    0      delay_line_load m=15

* -----------------------------------------------------------------------------
* Pair on its own supply, each phase loaded by a sampler, the retimer and wire
* -----------------------------------------------------------------------------
xpair    inline inq    ph0 ph1 ph2 ph3 c0 c1 c2 c3 c4 c5 c6 c7 c8 0 0 0 0 0 0 0 0 0 vpair 0 delay_pair
cload0   ph0    0      35f
cload1   ph1    0      35f
cload2   ph2    0      35f
cload3   ph3    0      35f

* -----------------------------------------------------------------------------
* Code, static CMOS levels through 1 kohm
* -----------------------------------------------------------------------------
vc0      s0     0      {vdd*bit0}
vc1      s1     0      {vdd*bit1}
vc2      s2     0      {vdd*bit2}
vc3      s3     0      {vdd*bit3}
vc4      s4     0      {vdd*bit4}
vc5      s5     0      {vdd*bit5}
vc6      s6     0      {vdd*bit6}
vc7      s7     0      {vdd*bit7}
vc8      s8     0      {vdd*bit8} ac 1
rc0      s0     c0     1k
rc1      s1     c1     1k
rc2      s2     c2     1k
rc3      s3     c3     1k
rc4      s4     c4     1k
rc5      s5     c5     1k
rc6      s6     c6     1k
rc7      s7     c7     1k
rc8      s8     c8     1k

.tran 5p 11n

.control
let vh = 0
let first = 0
let rise_code0 = 0
let fall_code0 = 0

* Codes 0, 255 and 511, each from its own operating point. The line needs
* about two periods to settle after start-up, so edges from 6 ns on are used.
foreach value 0 255 511
  alterparam code = $value
  reset
  run
  let vh = v(vdd)[0]/2
  meas tran rise_in when v(in)=$&vh rise=4
  meas tran fall_in when v(in)=$&vh fall=4
  let rise_from = rise_in + first
  let fall_from = fall_in + first
  meas tran rise_out when v(xpair.out_i)=$&vh rise=1 td=$&rise_from
  meas tran fall_out when v(xpair.out_i)=$&vh fall=1 td=$&fall_from
  meas tran phase0 when v(ph0)=$&vh rise=1 td=$&rise_from
  meas tran phase2 when v(ph2)=$&vh rise=1 td=$&fall_from
  meas tran supply avg i(vpair) from=6.25n to=10.9375n
  let rise_ps = (rise_out - rise_in)*1e12
  let fall_ps = (fall_out - fall_in)*1e12
  let skew_ps = (phase2 - fall_in)*1e12 - (phase0 - rise_in)*1e12
  let pair_mw = -supply*v(vdd)[0]*1e3
  let in_from  = fall_in - 300p
  let in_to    = fall_in + 450p
  meas tran charge_in integ i(vsensein) from=$&in_from to=$&in_to
  let cin_line_ff  = abs(charge_in)/v(vdd)[0]*1e15
  echo code $value
  print rise_ps fall_ps skew_ps pair_mw cin_line_ff
  if $value = 0
    let first = rise_out - rise_in
    let rise_code0 = rise_ps
    let fall_code0 = fall_ps
  end
end

* Range from code 0 to 511 in UI of 390.625 ps, the shorter edge judged
let range_rise_ui = (rise_ps - rise_code0)/390.625
let range_fall_ui = (fall_ps - fall_code0)/390.625
let range_ui = range_rise_ui
if range_fall_ui lt range_rise_ui
  let range_ui = range_fall_ui
end
print range_rise_ui range_fall_ui range_ui

* Code 8 pin capacitance with all switches on, at 10 MHz
alterparam code = 511
reset
ac lin 1 10meg 10meg
let c_code8_ff = mag(i(vc8))/(2*3.14159265*1e7)*1e15
print c_code8_ff
.endc

.end
