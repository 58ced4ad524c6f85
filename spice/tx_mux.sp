* =============================================================================
* tx_mux.sp  quarter-rate 4:1 mux of transmission gates
* =============================================================================

* Each bit passes two gates in series, an inner one open while ph(k+3) is high
* and an outer one open while ph(k) is high. The inner gate opens one UI before
* the window, so the node between the gates already holds the new bit when the
* window opens and the edge does not depend on earlier bits. Each window opens
* on the same pair of phase edges that closes the one before.

.subckt tx_mux d0 d1 d2 d3 ph0 ph1 ph2 ph3 out vdd vss

* -----------------------------------------------------------------------------
* Bit 0
* -----------------------------------------------------------------------------
xpinv0     data0_n   d0      vdd       vdd  sg13_lv_pmos  w=16u   l=0.13u ng=4  $ drives two gates in series
xninv0     data0_n   d0      vss       vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ rise and fall balanced at out
xninner0   data0_n   ph3     middle0   vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  $ inner gate, set against the load on out_n
xpinner0   data0_n   ph1     middle0   vdd  sg13_lv_pmos  w=14u   l=0.13u ng=2  $ PMOS carries the high level
xnouter0   middle0   ph0     out_n     vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  $ outer gate, as the inner one
xpouter0   middle0   ph2     out_n     vdd  sg13_lv_pmos  w=14u   l=0.13u ng=2  $ outer gate, as the inner one

* -----------------------------------------------------------------------------
* Bit 1
* -----------------------------------------------------------------------------
xpinv1     data1_n   d1      vdd       vdd  sg13_lv_pmos  w=16u   l=0.13u ng=4  $ drives two gates in series
xninv1     data1_n   d1      vss       vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ rise and fall balanced at out
xninner1   data1_n   ph0     middle1   vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  $ inner gate, set against the load on out_n
xpinner1   data1_n   ph2     middle1   vdd  sg13_lv_pmos  w=14u   l=0.13u ng=2  $ PMOS carries the high level
xnouter1   middle1   ph1     out_n     vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  $ outer gate, as the inner one
xpouter1   middle1   ph3     out_n     vdd  sg13_lv_pmos  w=14u   l=0.13u ng=2  $ outer gate, as the inner one

* -----------------------------------------------------------------------------
* Bit 2
* -----------------------------------------------------------------------------
xpinv2     data2_n   d2      vdd       vdd  sg13_lv_pmos  w=16u   l=0.13u ng=4  $ drives two gates in series
xninv2     data2_n   d2      vss       vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ rise and fall balanced at out
xninner2   data2_n   ph1     middle2   vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  $ inner gate, set against the load on out_n
xpinner2   data2_n   ph3     middle2   vdd  sg13_lv_pmos  w=14u   l=0.13u ng=2  $ PMOS carries the high level
xnouter2   middle2   ph2     out_n     vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  $ outer gate, as the inner one
xpouter2   middle2   ph0     out_n     vdd  sg13_lv_pmos  w=14u   l=0.13u ng=2  $ outer gate, as the inner one

* -----------------------------------------------------------------------------
* Bit 3
* -----------------------------------------------------------------------------
xpinv3     data3_n   d3      vdd       vdd  sg13_lv_pmos  w=16u   l=0.13u ng=4  $ drives two gates in series
xninv3     data3_n   d3      vss       vss  sg13_lv_nmos  w=6u    l=0.13u ng=2  $ rise and fall balanced at out
xninner3   data3_n   ph2     middle3   vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  $ inner gate, set against the load on out_n
xpinner3   data3_n   ph0     middle3   vdd  sg13_lv_pmos  w=14u   l=0.13u ng=2  $ PMOS carries the high level
xnouter3   middle3   ph3     out_n     vss  sg13_lv_nmos  w=5u    l=0.13u ng=1  $ outer gate, as the inner one
xpouter3   middle3   ph1     out_n     vdd  sg13_lv_pmos  w=14u   l=0.13u ng=2  $ outer gate, as the inner one

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
xpout      out       out_n   vdd       vdd  sg13_lv_pmos  w=6u    l=0.13u ng=2  $ fanout 2 into the predriver
xnout      out       out_n   vss       vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  $ rise and fall balanced

cwshared   out_n     vss     3f  $ joint of the four gates, 15 um
cwout      out       vss     4f  $ mux to driver, 20 um
.ends tx_mux
