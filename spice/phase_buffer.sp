* =============================================================================
* phase_buffer.sp  four sampling phases from delayed I and Q
* =============================================================================

.subckt phase_buffer i q ph0 ph1 ph2 ph3 vdd vss

* -----------------------------------------------------------------------------
* I input
* -----------------------------------------------------------------------------
* Two inverters in series keep the duty cycle, as the slow edge of one
* meets the fast edge of the other.
xini1p     ibar   i      vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 $ light load on the delay line
xini1n     ibar   i      vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 $ light load on the delay line
xini2p     ibuf   ibar   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 $ drives the split
xini2n     ibuf   ibar   vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 $ drives the split

* -----------------------------------------------------------------------------
* I split
* -----------------------------------------------------------------------------
* Both phases start with an NMOS pulling a node low, through the inverter for
* the rising edge and through the pass gate for the falling edge. The weak
* cross-coupled pair pulls the two nodes through mid-rail together.
xsplitip   ilow   ibuf   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 $ drives one output stage
xsplitin   ilow   ibuf   vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 $ drives one output stage
xpassin    ibuf   vdd    ihigh  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=1 $ ph0 to ph2 skew within 2.2 ps
xpassip    ibuf   vss    ihigh  vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 $ ph0 to ph2 skew within 2.2 ps
xcrossi1p  ihigh  ilow   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 $ weak, aligns the two nodes
xcrossi1n  ihigh  ilow   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ weak, aligns the two nodes
xcrossi2p  ilow   ihigh  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 $ weak, aligns the two nodes
xcrossi2n  ilow   ihigh  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ weak, aligns the two nodes

* -----------------------------------------------------------------------------
* I outputs
* -----------------------------------------------------------------------------
xph0p      ph0    ilow   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 $ sampler, retimer and 50 um
xph0n      ph0    ilow   vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 $ sampler, retimer and 50 um
xph2p      ph2    ihigh  vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 $ sampler, retimer and 50 um
xph2n      ph2    ihigh  vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 $ sampler, retimer and 50 um

* -----------------------------------------------------------------------------
* Q input
* -----------------------------------------------------------------------------
xinq1p     qbar   q      vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 $ light load on the delay line
xinq1n     qbar   q      vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 $ light load on the delay line
xinq2p     qbuf   qbar   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 $ drives the split
xinq2n     qbuf   qbar   vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 $ drives the split

* -----------------------------------------------------------------------------
* Q split
* -----------------------------------------------------------------------------
xsplitqp   qlow   qbuf   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 $ drives one output stage
xsplitqn   qlow   qbuf   vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 $ drives one output stage
xpassqn    qbuf   vdd    qhigh  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=1 $ ph1 to ph3 skew within 2.2 ps
xpassqp    qbuf   vss    qhigh  vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 $ ph1 to ph3 skew within 2.2 ps
xcrossq1p  qhigh  qlow   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 $ weak, aligns the two nodes
xcrossq1n  qhigh  qlow   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ weak, aligns the two nodes
xcrossq2p  qlow   qhigh  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 $ weak, aligns the two nodes
xcrossq2n  qlow   qhigh  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ weak, aligns the two nodes

* -----------------------------------------------------------------------------
* Q outputs
* -----------------------------------------------------------------------------
xph1p      ph1    qlow   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 $ sampler, retimer and 50 um
xph1n      ph1    qlow   vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 $ sampler, retimer and 50 um
xph3p      ph3    qhigh  vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2 $ sampler, retimer and 50 um
xph3n      ph3    qhigh  vss    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 $ sampler, retimer and 50 um

.ends phase_buffer
