tb_ref_dac
* =============================================================================
* tb_ref_dac.sp  ref_dac levels, linearity and settling
* =============================================================================

.param code=0 tstep=0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd     vdd    0     {vdd}
vddac   vddac  0     {vdd}
vss     vss    0     0

* -----------------------------------------------------------------------------
* Code bits through 1 kohm, held or stepped 0 to 63 and back
* -----------------------------------------------------------------------------
.param bit0={floor(code/1)-2*floor(code/2)}   bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}   bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
vcode0  src0   0     pwl(0 {bit0*vdd} 10n {bit0*vdd} 10.04n {tstep*vdd} 110n {tstep*vdd} 110.04n 0)
vcode1  src1   0     pwl(0 {bit1*vdd} 10n {bit1*vdd} 10.04n {tstep*vdd} 110n {tstep*vdd} 110.04n 0)
vcode2  src2   0     pwl(0 {bit2*vdd} 10n {bit2*vdd} 10.04n {tstep*vdd} 110n {tstep*vdd} 110.04n 0)
vcode3  src3   0     pwl(0 {bit3*vdd} 10n {bit3*vdd} 10.04n {tstep*vdd} 110n {tstep*vdd} 110.04n 0)
vcode4  src4   0     pwl(0 {bit4*vdd} 10n {bit4*vdd} 10.04n {tstep*vdd} 110n {tstep*vdd} 110.04n 0)
vcode5  src5   0     pwl(0 {bit5*vdd} 10n {bit5*vdd} 10.04n {tstep*vdd} 110n {tstep*vdd} 110.04n 0)
rcode0  src0   code0 1k
rcode1  src1   code1 1k
rcode2  src2   code2 1k
rcode3  src3   code3 1k
rcode4  src4   code4 1k
rcode5  src5   code5 1k

xdac    code0 code1 code2 code3 code4 code5 vref vddac vss ref_dac

* -----------------------------------------------------------------------------
* Load: rx_amp with the line at mid level through 25 ohm
* -----------------------------------------------------------------------------
vline   lines  0     0.25
rline   lines  line  25
xamp    line   vref  outp outn vdd vss rx_amp

.control
* -----------------------------------------------------------------------------
* All 64 codes
* -----------------------------------------------------------------------------
let levels = vector(64)*0
let index = 0
while index lt 64
  alterparam code = $&index
  reset
  op
  let levels[index] = v(vref)
  let index = index + 1
end

let vref_code0_mv  = levels[0]*1000
let vref_code24_mv = levels[24]*1000
let vref_code32_mv = levels[32]*1000
let vref_code63_mv = levels[63]*1000
let full_scale_per_vdd = levels[63]/v(vddac)
let step_mv = (levels[63]-levels[0])/63*1000
let steps = levels[1,63]-levels[0,62]
let dnl = steps/(step_mv/1000)-1
let dnl_max_lsb = vecmax(abs(dnl))
let nonmonotonic_steps = 0
let index = 0
while index lt 63
  if steps[index] le 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  let index = index + 1
end
print vref_code0_mv vref_code24_mv vref_code32_mv vref_code63_mv full_scale_per_vdd
print step_mv dnl_max_lsb nonmonotonic_steps
let half = step_mv/2000
let high = levels[63]
set half = $&half
set high = $&high

* -----------------------------------------------------------------------------
* Supply at full scale
* -----------------------------------------------------------------------------
alterparam code = 63
reset
op
let dac_supply_ua = -i(vddac)*1e6
print dac_supply_ua

* -----------------------------------------------------------------------------
* Settling to half a step, code 0 to 63 at 10 ns and back at 110 ns
* -----------------------------------------------------------------------------
alterparam code = 0
alterparam tstep = 1
reset
tran 50p 210n
let target = $high - $half
meas tran rise_done when v(vref)=target rise=1 from=10n
meas tran fall_done when v(vref)=$half fall=1 from=110n
let settle_rise_ns = (rise_done-10.04n)*1e9
let settle_fall_ns = (fall_done-110.04n)*1e9
meas tran final find v(vref) at=109n
let rise_error_mv = (final-$high)*1000
print settle_rise_ns settle_fall_ns rise_error_mv
.endc

.end
