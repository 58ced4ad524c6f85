tb_ref_dac_dnl
* =============================================================================
* tb_ref_dac_dnl.sp  ref_dac linearity and monotonicity at 64 codes
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd     vdd    0     {vdd}
vddac   vddac  0     {vdd}
vss     vss    0     0

* -----------------------------------------------------------------------------
* Code bits through 1 kohm, from one swept code voltage
* -----------------------------------------------------------------------------
* One DC sweep over the code costs about a tenth of 64 separate operating
* points. The 0.01 guard keeps floor() off its steps at whole codes.
vsweep  code   0     dc 0
bcode0  src0   0     v = {vdd}*(floor(v(code)/1+0.01)  - 2*floor(v(code)/2+0.01))
bcode1  src1   0     v = {vdd}*(floor(v(code)/2+0.01)  - 2*floor(v(code)/4+0.01))
bcode2  src2   0     v = {vdd}*(floor(v(code)/4+0.01)  - 2*floor(v(code)/8+0.01))
bcode3  src3   0     v = {vdd}*(floor(v(code)/8+0.01)  - 2*floor(v(code)/16+0.01))
bcode4  src4   0     v = {vdd}*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))
bcode5  src5   0     v = {vdd}*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01))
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
dc vsweep 0 63 1
let levels = v(vref)
if length(levels) ne 64
  echo "ref_dac_dnl: the code sweep did not reach 64 points"
  quit 1
end

* -----------------------------------------------------------------------------
* Step, DNL and INL against the end points
* -----------------------------------------------------------------------------
let step_mv = (levels[63]-levels[0])/63*1000
let steps = levels[1,63]-levels[0,62]
let dnl = steps/(step_mv/1000)-1
let dnl_max_lsb = vecmax(abs(dnl))
let line = levels[0] + vector(64)*step_mv/1000
let inl_max_lsb = vecmax(abs(levels-line))/(step_mv/1000)
let nonmonotonic_steps = 0
let index = 0
while index lt 63
  if steps[index] le 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  let index = index + 1
end
let dnl_code = 0
let index = 0
while index lt 63
  if abs(dnl[index]) ge dnl_max_lsb
    let dnl_code = index + 1
  end
  let index = index + 1
end
let dnl_midscale_lsb = dnl[31]
let vref_code0_mv = levels[0]*1000
let vref_code24_mv = levels[24]*1000
print vref_code0_mv vref_code24_mv step_mv dnl_max_lsb dnl_code dnl_midscale_lsb inl_max_lsb nonmonotonic_steps
.endc

.end
