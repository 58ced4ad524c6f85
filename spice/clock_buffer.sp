* =============================================================================
* clock_buffer.sp  port clock driver onto the 1 mm lane wire
* =============================================================================

.subckt clock_buffer in out vdd vss

* -----------------------------------------------------------------------------
* Inverter taper
* -----------------------------------------------------------------------------
xm1p     stage1   in       vdd      vdd sg13_lv_pmos w=1.4u  l=0.13u ng=1 $ about 3 fF on the converter
xm1n     stage1   in       vss      vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 $ about 3 fF on the converter
xm2p     stage2   stage1   vdd      vdd sg13_lv_pmos w=5u    l=0.13u ng=1 $ taper by about 3.5
xm2n     stage2   stage1   vss      vss sg13_lv_nmos w=2u    l=0.13u ng=1 $ trimmed for equal rise and fall delay
xm3p     stage3   stage2   vdd      vdd sg13_lv_pmos w=16u   l=0.13u ng=2 $ taper by about 3.3
xm3n     stage3   stage2   vss      vss sg13_lv_nmos w=7u    l=0.13u ng=2 $ taper by about 3.3
xm4p     out      stage3   vdd      vdd sg13_lv_pmos w=56u   l=0.13u ng=8 $ 280 fF, edges under 60 ps at slow
xm4n     out      stage3   vss      vss sg13_lv_nmos w=23u   l=0.13u ng=4 $ 280 fF, edges under 60 ps at slow

* -----------------------------------------------------------------------------
* Wires
* -----------------------------------------------------------------------------
cwout    out      vss      200f $ lane clock wire, 1 mm Metal3

.ends clock_buffer
