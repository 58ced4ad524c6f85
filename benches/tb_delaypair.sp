delay pair code sweep
* =============================================================================
* tb_delaypair.sp  delay of both lines at every code
* =============================================================================

.param period = 1562.5p
.param slot   = {3*period}
.param lead   = 200p
.param start  = 200p
.param first  = 0
.param count  = 512
.param guess  = 0

vdd      vdd    0      {vdd}

* -----------------------------------------------------------------------------
* Forwarded clocks through clock_buffer, I at 45 and Q at 135 degrees
* -----------------------------------------------------------------------------
vclki    srci   0      pulse(0 {vdd} {start} 40p 40p {period/2-40p} {period})
vclkq    srcq   0      pulse(0 {vdd} {start+period/4} 40p 40p {period/2-40p} {period})
rclki    srci   drivei 50
rclkq    srcq   driveq 50
xbufferi drivei in_i   vdd    0 clock_buffer
xbufferq driveq in_q   vdd    0 clock_buffer
xotheri  in_i   vdd    0      delay_line_load m=15
xotherq  in_q   vdd    0      delay_line_load m=15

* -----------------------------------------------------------------------------
* Codes, one value a slot of three periods
* -----------------------------------------------------------------------------
* Slot 0 holds the first code to settle the lines. Each code arrives just
* before the first rising edge of its slot. That edge and the falling edge
* after it condition the cells, and the second rising edge is measured: the
* first edge after a change of many cells runs about 3 ps off at the slow
* corner. The Q code trails the I code by a quarter period, as its clock
* does. The code drivers are 50 ohm so the decoupled code lines settle before
* the edge reaches the first loaded node; a static code may come through 1 kohm.
.param phase0 = {first - 2*floor(first/2)}
.param phase1 = {first - 4*floor(first/4)}
.param phase2 = {first - 8*floor(first/8)}
.param phase3 = {first - 16*floor(first/16)}
.param phase4 = {first - 32*floor(first/32)}
.param phase5 = {first - 64*floor(first/64)}
.param phase6 = {first - 128*floor(first/128)}
.param phase7 = {first - 256*floor(first/256)}
.param phase8 = {first - 512*floor(first/512)}
vci0     si0    0      pulse({phase0 < 1 ? 0 : vdd} {phase0 < 1 ? vdd : 0} {((phase0 < 1 ? 1 : 2) - phase0 + 1)*slot - lead + 0} 30p 30p {1*slot-30p} {2*slot})
vci1     si1    0      pulse({phase1 < 2 ? 0 : vdd} {phase1 < 2 ? vdd : 0} {((phase1 < 2 ? 2 : 4) - phase1 + 1)*slot - lead + 0} 30p 30p {2*slot-30p} {4*slot})
vci2     si2    0      pulse({phase2 < 4 ? 0 : vdd} {phase2 < 4 ? vdd : 0} {((phase2 < 4 ? 4 : 8) - phase2 + 1)*slot - lead + 0} 30p 30p {4*slot-30p} {8*slot})
vci3     si3    0      pulse({phase3 < 8 ? 0 : vdd} {phase3 < 8 ? vdd : 0} {((phase3 < 8 ? 8 : 16) - phase3 + 1)*slot - lead + 0} 30p 30p {8*slot-30p} {16*slot})
vci4     si4    0      pulse({phase4 < 16 ? 0 : vdd} {phase4 < 16 ? vdd : 0} {((phase4 < 16 ? 16 : 32) - phase4 + 1)*slot - lead + 0} 30p 30p {16*slot-30p} {32*slot})
vci5     si5    0      pulse({phase5 < 32 ? 0 : vdd} {phase5 < 32 ? vdd : 0} {((phase5 < 32 ? 32 : 64) - phase5 + 1)*slot - lead + 0} 30p 30p {32*slot-30p} {64*slot})
vci6     si6    0      pulse({phase6 < 64 ? 0 : vdd} {phase6 < 64 ? vdd : 0} {((phase6 < 64 ? 64 : 128) - phase6 + 1)*slot - lead + 0} 30p 30p {64*slot-30p} {128*slot})
vci7     si7    0      pulse({phase7 < 128 ? 0 : vdd} {phase7 < 128 ? vdd : 0} {((phase7 < 128 ? 128 : 256) - phase7 + 1)*slot - lead + 0} 30p 30p {128*slot-30p} {256*slot})
vci8     si8    0      pulse({phase8 < 256 ? 0 : vdd} {phase8 < 256 ? vdd : 0} {((phase8 < 256 ? 256 : 512) - phase8 + 1)*slot - lead + 0} 30p 30p {256*slot-30p} {512*slot})
rci0     si0    ci0    50
rci1     si1    ci1    50
rci2     si2    ci2    50
rci3     si3    ci3    50
rci4     si4    ci4    50
rci5     si5    ci5    50
rci6     si6    ci6    50
rci7     si7    ci7    50
rci8     si8    ci8    50
vcq0     sq0    0      pulse({phase0 < 1 ? 0 : vdd} {phase0 < 1 ? vdd : 0} {((phase0 < 1 ? 1 : 2) - phase0 + 1)*slot - lead + period/4} 30p 30p {1*slot-30p} {2*slot})
vcq1     sq1    0      pulse({phase1 < 2 ? 0 : vdd} {phase1 < 2 ? vdd : 0} {((phase1 < 2 ? 2 : 4) - phase1 + 1)*slot - lead + period/4} 30p 30p {2*slot-30p} {4*slot})
vcq2     sq2    0      pulse({phase2 < 4 ? 0 : vdd} {phase2 < 4 ? vdd : 0} {((phase2 < 4 ? 4 : 8) - phase2 + 1)*slot - lead + period/4} 30p 30p {4*slot-30p} {8*slot})
vcq3     sq3    0      pulse({phase3 < 8 ? 0 : vdd} {phase3 < 8 ? vdd : 0} {((phase3 < 8 ? 8 : 16) - phase3 + 1)*slot - lead + period/4} 30p 30p {8*slot-30p} {16*slot})
vcq4     sq4    0      pulse({phase4 < 16 ? 0 : vdd} {phase4 < 16 ? vdd : 0} {((phase4 < 16 ? 16 : 32) - phase4 + 1)*slot - lead + period/4} 30p 30p {16*slot-30p} {32*slot})
vcq5     sq5    0      pulse({phase5 < 32 ? 0 : vdd} {phase5 < 32 ? vdd : 0} {((phase5 < 32 ? 32 : 64) - phase5 + 1)*slot - lead + period/4} 30p 30p {32*slot-30p} {64*slot})
vcq6     sq6    0      pulse({phase6 < 64 ? 0 : vdd} {phase6 < 64 ? vdd : 0} {((phase6 < 64 ? 64 : 128) - phase6 + 1)*slot - lead + period/4} 30p 30p {64*slot-30p} {128*slot})
vcq7     sq7    0      pulse({phase7 < 128 ? 0 : vdd} {phase7 < 128 ? vdd : 0} {((phase7 < 128 ? 128 : 256) - phase7 + 1)*slot - lead + period/4} 30p 30p {128*slot-30p} {256*slot})
vcq8     sq8    0      pulse({phase8 < 256 ? 0 : vdd} {phase8 < 256 ? vdd : 0} {((phase8 < 256 ? 256 : 512) - phase8 + 1)*slot - lead + period/4} 30p 30p {256*slot-30p} {512*slot})
rcq0     sq0    cq0    50
rcq1     sq1    cq1    50
rcq2     sq2    cq2    50
rcq3     sq3    cq3    50
rcq4     sq4    cq4    50
rcq5     sq5    cq5    50
rcq6     sq6    cq6    50
rcq7     sq7    cq7    50
rcq8     sq8    cq8    50

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
.include spice/delay_pair.sp
xpair    in_i in_q ph0 ph1 ph2 ph3
+        ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+        cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd 0 delay_pair

* -----------------------------------------------------------------------------
* Four samplers, 10 fF of retimer input and 50 um of wire on each phase
* -----------------------------------------------------------------------------
vinp     inp    0      0.41
vinn     inn    0      0.39
xsample0 inp    inn    ph0    q0 qb0 vdd 0 sampler
xsample1 inp    inn    ph1    q1 qb1 vdd 0 sampler
xsample2 inp    inn    ph2    q2 qb2 vdd 0 sampler
xsample3 inp    inn    ph3    q3 qb3 vdd 0 sampler
cretime0 ph0    0      10f
cretime1 ph1    0      10f
cretime2 ph2    0      10f
cretime3 ph3    0      10f
cwire0   ph0    0      10f
cwire1   ph1    0      10f
cwire2   ph2    0      10f
cwire3   ph3    0      10f

* -----------------------------------------------------------------------------
* Sweep constants for the control section
* -----------------------------------------------------------------------------
vslot    slotlen 0     {slot}
rslot    slotlen 0     1meg
vlead    leadby 0      {lead}
rlead    leadby 0      1meg
vcount   codes  0      {count}
rcount   codes  0      1meg
vguess   guess  0      {guess}
rguess   guess  0      1meg

* A 20 ps step limit keeps each code step within 0.2 ps of a 5 ps run.
.tran 20p {(count+1)*slot+period}

.control
run

* Delay from each line input to its phase, on the second rising edge of each
* slot. The search for the phase edge starts 50 ps short of the previous
* delay, since an earlier edge belongs to the edge before. The code-0 delay
* is below one period at every corner, so a sweep from code 0 needs no guess.
* Delays come from trig and targ, as a meas result keeps only 7 digits and
* an absolute time late in the sweep would lose the femtoseconds.
let vh      = v(vdd)[0]/2
let slot    = v(slotlen)[0]
let lead    = v(leadby)[0]
let count   = v(codes)[0]
let period  = slot/3
let delay_i = vector(count)
let delay_q = vector(count)
let margin  = vector(count)
let skip_i  = v(guess)[0] + 250p
let skip_q  = v(guess)[0] + 250p
let n       = 0
while n < count - 0.5
  let from_i = (n + 1)*slot + period
  let from_q = from_i + period/4
  let to_i   = from_i + skip_i
  let to_q   = from_q + skip_q
  meas tran delay_line_i trig v(in_i) val=$&vh rise=1 td=$&from_i targ v(ph0) val=$&vh rise=1 td=$&to_i
  meas tran delay_line_q trig v(in_q) val=$&vh rise=1 td=$&from_q targ v(ph1) val=$&vh rise=1 td=$&to_q
  meas tran last_i when v(xpair.xline_i.b4)=$&vh rise=1 td=$&to_i
  let delay_i[n] = delay_line_i
  let delay_q[n] = delay_line_q
  let margin[n]  = (n + 2)*slot - lead - last_i
  let skip_i = delay_i[n] - 50p
  let skip_q = delay_q[n] - 50p
  let n = n + 1
end

* The measured edge must leave the last loaded node before the next code.
let slot_margin_ps = vecmin(margin)*1e12
print slot_margin_ps
if slot_margin_ps < 50
  echo Error: the slot is too short for the slowest code
end

* Figures of the I line, then of the Q line
let last    = length(delay_i) - 1
let steps_i = delay_i[1,last] - delay_i[0,last-1]
let steps_q = delay_q[1,last] - delay_q[0,last-1]
let range_ui           = (delay_i[last] - delay_i[0])/390.625p
let step_max_ps        = vecmax(steps_i)*1e12
let nonmonotonic_steps = mean(steps_i le 0)*length(steps_i)
print range_ui step_max_ps nonmonotonic_steps
let range_ui           = (delay_q[last] - delay_q[0])/390.625p
let step_max_ps        = vecmax(steps_q)*1e12
let nonmonotonic_steps = mean(steps_q le 0)*length(steps_q)
print range_ui step_max_ps nonmonotonic_steps

* Delays at every code, for the design notes
let delay_i_ps = delay_i*1e12
let delay_q_ps = delay_q*1e12
print delay_i_ps delay_q_ps > delays.txt
.endc

.end
