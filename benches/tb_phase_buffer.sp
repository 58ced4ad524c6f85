phase buffer skew
* =============================================================================
* tb_phase_buffer.sp  skew between the four phases of the delay pair
* =============================================================================
* The pair is simulated as drawn (extracted) in the sign-off configuration, so
* the deck drives the whole pair at code 0 and times each phase from its
* line's output inside it, which the phase buffer takes as input. The 1 pS
* shunt on every node gives the slow corner in the cold an operating point.

.option rshunt=1e12

vdd      vdd    0      {vdd}
vphases  vphase 0      {vdd}

* -----------------------------------------------------------------------------
* I and Q, 90 degrees apart, into the pair at code 0
* -----------------------------------------------------------------------------
vi       srci   0      pulse(0 {vdd} 200p 40p 40p 741.25p 1562.5p)
vq       srcq   0      pulse(0 {vdd} 590.625p 40p 40p 741.25p 1562.5p)
ri       srci   gi     50
rq       srcq   gq     50
xgip     bi     gi     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xgin     bi     gi     0      0    sg13_lv_nmos w=1u l=0.13u ng=1
xgqp     bq     gq     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xgqn     bq     gq     0      0    sg13_lv_nmos w=1u l=0.13u ng=1
xdip     in_i   bi     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xdin     in_i   bi     0      0    sg13_lv_nmos w=1u l=0.13u ng=1
xdqp     in_q   bq     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xdqn     in_q   bq     0      0    sg13_lv_nmos w=1u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Device under test, on its own supply
* -----------------------------------------------------------------------------
xdut     in_i in_q ph0 ph1 ph2 ph3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vphase 0 delay_pair

* -----------------------------------------------------------------------------
* Loads: a sampler, 10 fF of retimer input and 50 um of wire on each phase
* -----------------------------------------------------------------------------
vinp     inp    0      0.41
vinn     inn    0      0.39
xs0      inp inn ph0 q0 qb0 vdd 0 sampler
xs1      inp inn ph1 q1 qb1 vdd 0 sampler
xs2      inp inn ph2 q2 qb2 vdd 0 sampler
xs3      inp inn ph3 q3 qb3 vdd 0 sampler
cr0      ph0    0      10f
cr1      ph1    0      10f
cr2      ph2    0      10f
cr3      ph3    0      10f
cw0      ph0    0      10f
cw1      ph1    0      10f
cw2      ph2    0      10f
cw3      ph3    0      10f

.tran 5p 6.5n

.control
run
let vh = v(vdd)[0]/2
meas tran ti_r  when v(xdut.out_i)=$&vh rise=3
meas tran ti_f  when v(xdut.out_i)=$&vh fall=3
meas tran tq_r  when v(xdut.out_q)=$&vh rise=3
meas tran tq_f  when v(xdut.out_q)=$&vh fall=3
meas tran t0 when v(ph0)=$&vh td=$&ti_r rise=1
meas tran t2 when v(ph2)=$&vh td=$&ti_f rise=1
meas tran t1 when v(ph1)=$&vh td=$&tq_r rise=1
meas tran t3 when v(ph3)=$&vh td=$&tq_f rise=1
meas tran e0 when v(ph0)=0.2*$&vh td=$&ti_r rise=1
meas tran f0 when v(ph0)=1.8*$&vh td=$&ti_r rise=1
let delay_ph0_ps = (t0 - ti_r)*1e12
let delay_ph2_ps = (t2 - ti_f)*1e12
let delay_ph1_ps = (t1 - tq_r)*1e12
let delay_ph3_ps = (t3 - tq_f)*1e12
let skew_02_ps = delay_ph2_ps - delay_ph0_ps
let skew_13_ps = delay_ph3_ps - delay_ph1_ps
let skew_01_ps = delay_ph1_ps - delay_ph0_ps
let edge_ph0_ps = (f0 - e0)*1e12
meas tran iavg avg i(vphases) from=3.125n to=6.25n
let pair_mw = -iavg*v(vdd)[0]*1e3
print delay_ph0_ps delay_ph2_ps skew_02_ps skew_13_ps skew_01_ps edge_ph0_ps pair_mw
.endc
.end
