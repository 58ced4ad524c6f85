* =============================================================================
* sampler.sp  PMOS-input StrongARM sampler with NAND SR latch
* =============================================================================

.subckt sampler inp inn clk q qb vdd vss

* -----------------------------------------------------------------------------
* Clock inverter
* -----------------------------------------------------------------------------
xmclkp  clkb   clk  vdd    vdd sg13_lv_pmos w=3u   l=0.13u ng=2 $ clk pin about 13 fF
xmclkn  clkb   clk  vss    vss sg13_lv_nmos w=4u   l=0.13u ng=2 $ fast fall turns the tail on

* -----------------------------------------------------------------------------
* Tail and input pair
* -----------------------------------------------------------------------------
xmtail  tail   clkb vdd    vdd sg13_lv_pmos w=16u  l=0.13u ng=4 $ sets the integration current
xminp   left   inp  tail   vdd sg13_lv_pmos w=6u   l=0.13u ng=2 $ rx_amp output common mode near 0.4 V
xminn   right  inn  tail   vdd sg13_lv_pmos w=6u   l=0.13u ng=2

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
xmlatpa outa   outb left   vdd sg13_lv_pmos w=4u   l=0.13u ng=2 $ carries the regeneration current
xmlatpb outb   outa right  vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xmlatna outa   outb vss    vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ light load on the outputs
xmlatnb outb   outa vss    vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Reset low while clk is low
* -----------------------------------------------------------------------------
xmrstl  left   clkb vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, 780 ps to reset
xmrstr  right  clkb vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrsta  outa   clkb vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrstb  outb   clkb vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Set and reset drivers
* -----------------------------------------------------------------------------
* Both latch outputs pause near 0.5 V before they split. The trip point is
* placed above that pause, so the losing set line stays above mid-rail even
* with 1 mV at the input.
xmseta  seta   outa vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ trip point above the pause
xmsetan seta   outa vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmsetb  setb   outb vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmsetbn setb   outb vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1

* -----------------------------------------------------------------------------
* NAND SR latch
* -----------------------------------------------------------------------------
xmqp1   q      setb vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 $ small, 5 fF retimer load
xmqp2   q      qb   vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmqn1   q      qb   stackq vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmqn2   stackq setb vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmqbp1  qb     seta vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmqbp2  qb     q    vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmqbn1  qb     q    stackb vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmqbn2  stackb seta vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1

* -----------------------------------------------------------------------------
* Pull-down assists
* -----------------------------------------------------------------------------
* Without these the falling output waits for the rising one through a second
* NAND. Each assist pulls its output down straight from the winning latch node.
xmasq   q      outa vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1 $ balances the rise and fall of q
xmasqb  qb     outb vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1

.ends sampler
