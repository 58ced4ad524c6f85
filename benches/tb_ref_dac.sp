tb_ref_dac
* =============================================================================
* tb_ref_dac.sp  ref_dac levels, settling and amplifier kickback
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd     vdd    0     {vdd}
vddac   vddac  0     {vdd}
vss     vss    0     0

* -----------------------------------------------------------------------------
* Code bits through 1 kohm
* -----------------------------------------------------------------------------
* The operating points take each bit's dc value. In the transient the code
* steps from 0 to 63 at 10 ns, back to 0 at 110 ns and to 24 at 170 ns.
vcode0  src0   0     dc 0 pwl(0 0 10n 0 10.04n {vdd} 110n {vdd} 110.04n 0)
vcode1  src1   0     dc 0 pwl(0 0 10n 0 10.04n {vdd} 110n {vdd} 110.04n 0)
vcode2  src2   0     dc 0 pwl(0 0 10n 0 10.04n {vdd} 110n {vdd} 110.04n 0)
vcode3  src3   0     dc 0 pwl(0 0 10n 0 10.04n {vdd} 110n {vdd} 110.04n 0 170n 0 170.04n {vdd})
vcode4  src4   0     dc 0 pwl(0 0 10n 0 10.04n {vdd} 110n {vdd} 110.04n 0 170n 0 170.04n {vdd})
vcode5  src5   0     dc 0 pwl(0 0 10n 0 10.04n {vdd} 110n {vdd} 110.04n 0)
rcode0  src0   code0 1k
rcode1  src1   code1 1k
rcode2  src2   code2 1k
rcode3  src3   code3 1k
rcode4  src4   code4 1k
rcode5  src5   code5 1k

xdac    code0 code1 code2 code3 code4 code5 vref vddac vss ref_dac

* -----------------------------------------------------------------------------
* Load: rx_amp on the line through 25 ohm
* -----------------------------------------------------------------------------
* The line rests at its low level and toggles 1010 at 2.56 Gb/s from 230 ns,
* 0 to 0.43 V with 80 ps edges, to kick charge into vref at code 24.
vline   lines  0     pulse(0 0.43 230n 80p 80p 310.625p 781.25p)
rline   lines  line  25
xamp    line   vref  outp outn vdd vss rx_amp

.control
* -----------------------------------------------------------------------------
* Levels at codes 0, 24, 32 and 63
* -----------------------------------------------------------------------------
let supply = @vddac[dc]
let codes = vector(4)
let codes[1] = 24
let codes[2] = 32
let codes[3] = 63
let levels = vector(4)
let currents = vector(4)
let index = 0
while index lt 4
  let weight = 1
  let bit = 0
  while bit lt 6
    let level = supply*(floor(codes[index]/weight) - 2*floor(codes[index]/(2*weight)))
    alter vcode$&bit dc = $&level
    let weight = weight*2
    let bit = bit + 1
  end
  op
  let levels[index] = v(vref)
  let currents[index] = -i(vddac)
  let index = index + 1
end

let vref_code0_mv  = levels[0]*1000
let vref_code24_mv = levels[1]*1000
let vref_code32_mv = levels[2]*1000
let vref_code63_mv = levels[3]*1000
let full_scale_per_vdd = levels[3]/supply
let step_mv = (levels[3]-levels[0])/63*1000
let dac_supply_ua = currents[3]*1e6
print vref_code0_mv vref_code24_mv vref_code32_mv vref_code63_mv full_scale_per_vdd
print step_mv dac_supply_ua
let half = step_mv/2000
let high = levels[3]
let middle = levels[1]
set half = $&half
set high = $&high
set middle = $&middle

* -----------------------------------------------------------------------------
* Settling to half a step, code 0 to 63 at 10 ns and back at 110 ns
* -----------------------------------------------------------------------------
let bit = 0
while bit lt 6
  alter vcode$&bit dc = 0
  let bit = bit + 1
end
tran 50p 250n
let target = $high - $half
meas tran rise_done when v(vref)=target rise=1 from=10n
meas tran fall_done when v(vref)=$half fall=1 from=110n
let settle_rise_ns = (rise_done-10.04n)*1e9
let settle_fall_ns = (fall_done-110.04n)*1e9
meas tran final find v(vref) at=109n
let rise_error_mv = (final-$high)*1000
print settle_rise_ns settle_fall_ns rise_error_mv

* -----------------------------------------------------------------------------
* Kickback at code 24 while the line toggles
* -----------------------------------------------------------------------------
* The first 5 ns of toggling are left out, so the figures hold the steady
* ripple and the mean shift it leaves on vref.
meas tran quiet find v(vref) at=229n
meas tran kick_high max v(vref) from=235n to=250n
meas tran kick_low min v(vref) from=235n to=250n
meas tran kick_mean avg v(vref) from=235n to=250n
let quiet_error_mv = (quiet-$middle)*1000
let kick_ripple_mv = (kick_high-kick_low)*1000
let kick_shift_mv = (kick_mean-quiet)*1000
print quiet_error_mv kick_ripple_mv kick_shift_mv
.endc

.end
