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
* Both latch pairs sit near threshold while the outputs pause near mid-rail,
* so the regeneration time there is set by their width against the load.
xmlatpa outa   outb left   vdd sg13_lv_pmos w=4u   l=0.13u ng=2 $ carries the regeneration current
xmlatpb outb   outa right  vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xmlatna outa   outb vss    vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ 53 ps regeneration at slow, 0.8u gave 72
xmlatnb outb   outa vss    vss sg13_lv_nmos w=1.6u l=0.13u ng=1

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
* The set inverters are the only load outside the latch. Their outputs sit
* at vdd through every reset whatever q holds, so the load is the same for
* every decision. The trip point lies close to the mid-rail pause, yet the
* losing set line stays above 0.8 V down to 0.05 mV of input at every corner,
* because the losing output turns back before its inverter moves far.
xmseta  seta   outa vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 $ 1.5u gave 13 ps more at slow
xmsetan seta   outa vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmsetb  setb   outb vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmsetbn setb   outb vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1

* -----------------------------------------------------------------------------
* NAND SR latch
* -----------------------------------------------------------------------------
xmqp1   q      setb vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ q rises 20 ps sooner than with 1u
xmqp2   q      qb   vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper, overdriven by the assist
xmqn1   q      qb   stackq vss sg13_lv_nmos w=1u   l=0.13u ng=1 $ small, 5 fF retimer load
xmqn2   stackq setb vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmqbp1  qb     seta vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmqbp2  qb     q    vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmqbn1  qb     q    stackb vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmqbn2  stackb seta vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1

* -----------------------------------------------------------------------------
* Pull-down assists
* -----------------------------------------------------------------------------
* Without these the falling output waits for the rising one through a second
* NAND. Each assist is driven from its set line through one more inverter,
* never from the latch output. An assist gated by outa, with its drain on q,
* loads outa by q's state, which moved each threshold 1 to 2.6 mV towards a
* flip. Dummy gates on the opposite output cancel that at one size only (0.5u
* still left 0.19 mV at fast, 1u reversed it). The inverter costs a gate delay
* on the fall, and what remains is within 0.04 mV at every corner.
xmdrva  drva   seta vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ fall within 3 ps of rise at slow
xmdrvan drva   seta vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmdrvb  drvb   setb vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmdrvbn drvb   setb vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmasq   q      drva vss    vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmasqb  qb     drvb vss    vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends sampler
