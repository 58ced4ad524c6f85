* =============================================================================
* clock_divider.sp  divide-by-2 of the received I clock
* =============================================================================

.subckt clock_divider ck rxclk320 vdd vss

* -----------------------------------------------------------------------------
* Toggle flop
* -----------------------------------------------------------------------------
* The flop has no reset and starts in either state. The retimers of the lanes
* follow whichever phase rxclk320 takes.

xmd1     stack1   state    vdd      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmc1     latch    ck       stack1   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while ck low
xmd0     latch    state    vss      vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmpre    pre      ck       vdd      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ precharge
xmx      pre      latch    stack2   vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmc2     stack2   ck       vss      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmy1     state    pre      vdd      vdd sg13_lv_pmos w=0.8u  l=0.13u ng=1 $ drives the output taper
xmc3     state    ck       stack3   vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 $ drives the output taper
xmy0     stack3   pre      vss      vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 $ drives the output taper

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------
xmo1p    drive1   state    vdd      vdd sg13_lv_pmos w=2u    l=0.13u ng=1 $ skewed against the slow rise of state
xmo1n    drive1   state    vss      vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 $ skewed against the slow rise of state
xmo2p    drive2   drive1   vdd      vdd sg13_lv_pmos w=10u   l=0.13u ng=2 $ taper by about 4
xmo2n    drive2   drive1   vss      vss sg13_lv_nmos w=4u    l=0.13u ng=1 $ taper by about 4
xmo3p    rxclk320 drive2   vdd      vdd sg13_lv_pmos w=40u   l=0.13u ng=6 $ 250 fF, edges under 70 ps at slow
xmo3n    rxclk320 drive2   vss      vss sg13_lv_nmos w=24u   l=0.13u ng=4 $ 250 fF, edges under 70 ps at slow

* -----------------------------------------------------------------------------
* Wires
* -----------------------------------------------------------------------------
cwout    rxclk320 vss 200f $ rxclk320 to 16 lanes and the logic, 1 mm Metal3

.ends clock_divider
