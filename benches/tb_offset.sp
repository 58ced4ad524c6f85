tb_offset
* =============================================================================
* tb_offset.sp  input-referred offset of rx_amp and one sampler
* =============================================================================

.param step=0 reference=0.25

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd     vdd    0     {vdd}
vss     vss    0     0

* -----------------------------------------------------------------------------
* Line near the middle of the pad swing through 25 ohm, fixed reference
* -----------------------------------------------------------------------------
vline   lines  0     {reference+step}
rline   lines  line  25
vref    refs   0     {reference}
rref    refs   vref  50

xamp    line   vref  outp outn vdd vss rx_amp

* -----------------------------------------------------------------------------
* One sampler, one decision per trial
* -----------------------------------------------------------------------------
vclock  ckdrv  0     pulse(0 {vdd} 500p 30p 30p 751.25p 1562.5p)
rclock  ckdrv  clk   50
xsample outp   outn  clk q qb vdd vss sampler
cq      q      0     5f $ rx_retimer input, assumed
cqb     qb     0     5f

.control
* -----------------------------------------------------------------------------
* Bisection on the line step, 11 trials from +-60 mV
* -----------------------------------------------------------------------------
set low = -0.06
set high = 0.06
let trial = 0
while trial lt 11
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam step = $middle
  reset
  tran 5p 1.4n
  let last = length(v(q))-1
  let decided = v(q)[last] gt v(vdd)[0]/2
  if decided
    set high = $middle
  else
    set low = $middle
  end
  let trial = trial + 1
end
let offset_mv = ($low + $high)/2*1000
let resolution_mv = ($high - $low)*1000
print offset_mv resolution_mv
.endc

.end
