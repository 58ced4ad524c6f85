tb_sampler
* =============================================================================
* tb_sampler.sp  sampler resolve time, sign and pin capacitance
* =============================================================================

.param cm=0.35 big=0.05 small=0.005 tiny=0.001

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd     vdd    0     {vdd}
vss     vss    0     0

* -----------------------------------------------------------------------------
* Inputs through 825 ohm, standing for the rx_amp loads
* -----------------------------------------------------------------------------
* Each differential level is set while clk is low and held over one decision:
* +100, -100, +100, -100, +10, -10, +2, -2, +10 and -10 mV.
vinp    srcp   0     pwl(0 {cm+big}
+ 1.5000n {cm+big}   1.5200n {cm-big}
+ 3.0625n {cm-big}   3.0825n {cm+big}
+ 4.6250n {cm+big}   4.6450n {cm-big}
+ 6.1875n {cm-big}   6.2075n {cm+small}
+ 7.7500n {cm+small} 7.7700n {cm-small}
+ 9.3125n {cm-small} 9.3325n {cm+tiny}
+ 10.875n {cm+tiny}  10.895n {cm-tiny}
+ 12.4375n {cm-tiny} 12.4575n {cm+small}
+ 14.000n {cm+small} 14.020n {cm-small})
vinn    srcn   0     pwl(0 {cm-big}
+ 1.5000n {cm-big}   1.5200n {cm+big}
+ 3.0625n {cm+big}   3.0825n {cm-big}
+ 4.6250n {cm-big}   4.6450n {cm+big}
+ 6.1875n {cm+big}   6.2075n {cm-small}
+ 7.7500n {cm-small} 7.7700n {cm+small}
+ 9.3125n {cm+small} 9.3325n {cm-tiny}
+ 10.875n {cm-tiny}  10.895n {cm+tiny}
+ 12.4375n {cm+tiny} 12.4575n {cm-small}
+ 14.000n {cm-small} 14.020n {cm+small})
rinp    srcp   inp   825
rinn    srcn   inn   825

* -----------------------------------------------------------------------------
* Clock from a phase buffer: 640 MHz, 30 ps edges, 50 ohm
* -----------------------------------------------------------------------------
vclock  ckdrv  0     pulse(0 {vdd} 500p 30p 30p 751.25p 1562.5p)
rclock  ckdrv  clk   50

xdut    inp    inn   clk q qb vdd vss sampler
cq      q      0     5f $ rx_retimer input, assumed
cqb     qb     0     5f

* -----------------------------------------------------------------------------
* Input capacitance, clk held low and held high
* -----------------------------------------------------------------------------
vcapl   capl   0     dc {cm} ac 1
vcaph   caph   0     dc {cm} ac 1
vcapn   capn   0     {cm}
xcapl   capl   capn  vss  ql qbl vdd vss sampler
xcaph   caph   capn  vdd  qh qbh vdd vss sampler

.control
tran 2p 16.5n

let vsupply = v(vdd)[0]
let half = vsupply/2
set half = $&half

* -----------------------------------------------------------------------------
* Clock to q, 100 mV, edges 3 and 4
* -----------------------------------------------------------------------------
meas tran edge3  when v(clk)=$half rise=3
meas tran edge4  when v(clk)=$half rise=4
meas tran qrise3 when v(q)=$half rise=1 td=3.6n
meas tran qfall4 when v(q)=$half fall=1 td=5.2n
let clk_to_q_rise_ps = (qrise3-edge3)*1e12
let clk_to_q_fall_ps = (qfall4-edge4)*1e12

* -----------------------------------------------------------------------------
* Resolve time, 10 mV, edges 5, 6, 9 and 10
* -----------------------------------------------------------------------------
meas tran edge5  when v(clk)=$half rise=5
meas tran edge6  when v(clk)=$half rise=6
meas tran edge9  when v(clk)=$half rise=9
meas tran edge10 when v(clk)=$half rise=10
meas tran qrise5 when v(q)=$half rise=1 td=6.7n
meas tran qfall6 when v(q)=$half fall=1 td=8.3n
meas tran qrise9 when v(q)=$half rise=1 td=12.9n
meas tran qfall10 when v(q)=$half fall=1 td=14.5n
let resolve_rise_ps = (qrise5-edge5)*1e12
let resolve_fall_ps = (qfall6-edge6)*1e12
let resolve_10mv_ps = max(resolve_rise_ps, resolve_fall_ps)
let resolve_repeat_ps = max((qrise9-edge9)*1e12, (qfall10-edge10)*1e12)

* -----------------------------------------------------------------------------
* Clock pin charge over one rising edge
* -----------------------------------------------------------------------------
meas tran clock_charge integ i(vclock) from=2.0n to=2.45n
let clk_cap_ff = abs(clock_charge)/vsupply*1e15

print clk_to_q_rise_ps clk_to_q_fall_ps resolve_rise_ps resolve_fall_ps resolve_10mv_ps resolve_repeat_ps clk_cap_ff

* -----------------------------------------------------------------------------
* Sign of q just before each next edge, on a 2 ps grid
* -----------------------------------------------------------------------------
linearize v(q)
let expected = vector(10)*0
let expected[0] = 1
let expected[2] = 1
let expected[4] = 1
let expected[6] = 1
let expected[8] = 1
let wrong_decisions = 0
let index = 0
while index lt 10
  let sample = floor((1.95n + index*1.5625n)/2p)
  let decided = v(q)[sample] gt $half
  if decided ne expected[index]
    let wrong_decisions = wrong_decisions + 1
  end
  let index = index + 1
end
print wrong_decisions

ac lin 1 1g 1g
let input_cap_reset_ff = abs(imag(i(vcapl)))/(2*pi*1e9)*1e15
let input_cap_eval_ff = abs(imag(i(vcaph)))/(2*pi*1e9)*1e15
print input_cap_reset_ff input_cap_eval_ff
.endc

.end
