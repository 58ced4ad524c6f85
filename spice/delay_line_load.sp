* =============================================================================
* delay_line_load.sp  input stage of one delay line, as a load
* =============================================================================

.subckt delay_line_load in vdd vss

* -----------------------------------------------------------------------------
* Input stage and its load
* -----------------------------------------------------------------------------
* Same devices, sizes and wires as the first two inverters of delay_line.sp:
* keep the two files equal. The second inverter drives its wire alone here,
* where in the line it drives a third inverter of the same size.
xin1p      in1    in     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 $ small load on clock_buffer
xin1n      in1    in     vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 $ small load on clock_buffer
xin2p      in2    in1    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 $ next stage of the line
xin2n      in2    in1    vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 $ next stage of the line

* -----------------------------------------------------------------------------
* Wires
* -----------------------------------------------------------------------------
cwin1      in1    vss    1f $ 5 um
cwin2      in2    vss    1f $ 5 um

.ends delay_line_load
