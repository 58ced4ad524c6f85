phase buffer skew
* =============================================================================
* tb_phase_buffer.sp  skew between the four phases
* =============================================================================

vdd      vdd    0      {vdd}
vphases  vphase 0      {vdd}

* -----------------------------------------------------------------------------
* I and Q, 90 degrees apart, through a delay-line output stage
* -----------------------------------------------------------------------------
vi       srci   0      pulse(0 {vdd} 200p 40p 40p 741.25p 1562.5p)
vq       srcq   0      pulse(0 {vdd} 590.625p 40p 40p 741.25p 1562.5p)
ri       srci   gi     50
rq       srcq   gq     50
xgip     bi     gi     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xgin     bi     gi     0      0    sg13_lv_nmos w=1u l=0.13u ng=1
xgqp     bq     gq     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xgqn     bq     gq     0      0    sg13_lv_nmos w=1u l=0.13u ng=1
xdip     i      bi     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xdin     i      bi     0      0    sg13_lv_nmos w=1u l=0.13u ng=1
xdqp     q      bq     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xdqn     q      bq     0      0    sg13_lv_nmos w=1u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xdut     i q ph0 ph1 ph2 ph3 vphase 0 phase_buffer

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
meas tran ti_r  when v(i)=$&vh rise=3
meas tran ti_f  when v(i)=$&vh fall=3
meas tran tq_r  when v(q)=$&vh rise=3
meas tran tq_f  when v(q)=$&vh fall=3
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
let power_mw = -iavg*v(vdd)[0]*1e3
print delay_ph0_ps delay_ph2_ps skew_02_ps skew_13_ps skew_01_ps edge_ph0_ps power_mw
.endc
.end
