tb_sampler
* =============================================================================
* tb_sampler.sp  sampler resolve time, sign, history and pin capacitance
* =============================================================================

.param cm=0.35 big=0.05 small=0.005 tiny=0.001

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd     vdd    0     {vdd}
vss     vss    0     0

* -----------------------------------------------------------------------------
* Inputs through 670 ohm, standing for the rx_amp loads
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
rinp    srcp   inp   670
rinn    srcn   inn   670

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

* -----------------------------------------------------------------------------
* History pair: 1 mV and 0.5 mV decisions after each previous state
* -----------------------------------------------------------------------------
* A large decision sets q, then small ones of both signs follow it and each
* other: +, -, -, +, + after a high, -, +, +, -, - after a low, and one flip
* straight after each large level. The two patterns hold the sign of the large
* and of the small decisions, and each sampler sees its own small level.
vlarge  large  0     pwl(0 1 1.5000n 1 1.5200n 0 9.3125n 0 9.3325n -1 10.8750n -1 10.8950n 0
+                    18.6875n 0 18.7075n 1 20.2500n 1 20.2700n 0 21.8125n 0 21.8325n -1
+                    23.3750n -1 23.3950n 0)
vsmall  small  0     pwl(0 0 1.5000n 0 1.5200n 1 3.0625n 1 3.0825n -1 6.1875n -1 6.2075n 1
+                    9.3125n 1 9.3325n 0 10.8750n 0 10.8950n -1 12.4375n -1 12.4575n 1
+                    15.5625n 1 15.5825n -1 18.6875n -1 18.7075n 0 20.2500n 0 20.2700n -1
+                    21.8125n -1 21.8325n 0 23.3750n 0 23.3950n 1)
bonep   srcop  0     v = cm + big*v(large) + 0.0005*v(small)
bonen   srcon  0     v = cm - big*v(large) - 0.0005*v(small)
bhalfp  srchp  0     v = cm + big*v(large) + 0.00025*v(small)
bhalfn  srchn  0     v = cm - big*v(large) - 0.00025*v(small)
ronep   srcop  onep  670
ronen   srcon  onen  670
rhalfp  srchp  halfp 670
rhalfn  srchn  halfn 670

vclockh ckdrvh 0     pulse(0 {vdd} 500p 30p 30p 751.25p 1562.5p)
rckone  ckdrvh ckone 50
rckhalf ckdrvh ckhalf 50
vddh    vddh   0     {vdd} $ own supply, for their power
xone    onep   onen  ckone qone qbone vddh vss sampler
xhalf   halfp  halfn ckhalf qhalf qbhalf vddh vss sampler
cqone   qone   0     5f
cqbone  qbone  0     5f
cqhalf  qhalf  0     5f
cqbhalf qbhalf 0     5f

.control
tran 2p 25.5n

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

* -----------------------------------------------------------------------------
* History pair: first clock edge, power per sampler over 15 periods
* -----------------------------------------------------------------------------
* Both start invalid, because a failed meas keeps the value it had.
let history_edge = -1
let history_current = 1
meas tran history_edge when v(ckone)=$half rise=1
meas tran history_current avg i(vddh) from=0.5n to=23.9375n
set history_start = $&history_edge
if history_current lt 0
  let power_uw = -history_current*vsupply/2*1e6
  print power_uw
end

print clk_to_q_rise_ps clk_to_q_fall_ps resolve_rise_ps resolve_fall_ps resolve_10mv_ps resolve_repeat_ps clk_cap_ff

* -----------------------------------------------------------------------------
* Sign of q just before each next edge, on a 2 ps grid
* -----------------------------------------------------------------------------
linearize v(q) v(qone) v(qhalf) v(small)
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

* -----------------------------------------------------------------------------
* History pair: wrong small decisions and slowest right flip
* -----------------------------------------------------------------------------
* A small decision is wrong when q ends against its input, or crosses mid-rail
* more than once between 100 ps before its clock edge and the next edge. Later
* edges follow the first at the source period.
let history_edge = $history_start
if history_edge gt 0
  let pass = 0
  while pass lt 2
    if pass eq 0
      set output = qone
    else
      set output = qhalf
    end
    let wrong = 0
    let flips = 0
    let slowest = 0
    let index = 1
    while index lt 16
      let edge = history_edge + index*1.5625n
      let first = floor((edge - 100p)/2p)
      let last = floor((1.95n + index*1.5625n)/2p)
      let sign = v(small)[first]
      if abs(sign) gt 0.5
        let window = v($output)[first,last] gt $half
        let count = length(window)
        let moves = mean(abs(window[1,count-1] - window[0,count-2]))*(count-1)
        let level = window[count-1]
        let right = level eq (sign gt 0)
        if (right eq 0) or (moves gt 1)
          let wrong = wrong + 1
        end
        if right and (moves eq 1)
          let before = first + floor(mean(window eq window[0])*count + 0.5) - 1
          let low = v($output)[before]
          let high = v($output)[before+1]
          let crossing = (before + ($half - low)/(high - low))*2p
          let slowest = max(slowest, (crossing - edge)*1e12)
          let flips = flips + 1
        end
      end
      let index = index + 1
    end
    if pass eq 0
      let history_wrong_1mv = wrong
      let history_flips_1mv = flips
      let resolve_1mv_ps = slowest
    else
      let history_wrong_500uv = wrong
      let history_flips_500uv = flips
      let resolve_500uv_ps = slowest
    end
    let pass = pass + 1
  end
  let history_wrong = history_wrong_1mv + history_wrong_500uv
  print history_wrong history_wrong_1mv history_wrong_500uv
  if (history_flips_1mv gt 0) and (history_flips_500uv gt 0)
    print resolve_1mv_ps resolve_500uv_ps
  end
end

ac lin 1 1g 1g
let input_cap_reset_ff = abs(imag(i(vcapl)))/(2*pi*1e9)*1e15
let input_cap_eval_ff = abs(imag(i(vcaph)))/(2*pi*1e9)*1e15
print input_cap_reset_ff input_cap_eval_ff
.endc

.end
