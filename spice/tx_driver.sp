* =============================================================================
* tx_driver.sp  source-series-terminated output driver
* =============================================================================

.subckt tx_driver in pad vdd vss

* -----------------------------------------------------------------------------
* Predriver
* -----------------------------------------------------------------------------
xpstage1 stage1 in     vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2   $ light load on the mux
xnstage1 stage1 in     vss vss sg13_lv_nmos w=2.3u l=0.13u ng=1   $ sets rise against fall
xpstage2 stage2 stage1 vdd vdd sg13_lv_pmos w=19u  l=0.13u ng=5   $ fanout 3
xnstage2 stage2 stage1 vss vss sg13_lv_nmos w=8u   l=0.13u ng=2   $ fanout 3

* The gate falls faster than it rises. A slow rise delays the pad's fall most
* at the slow corner, where the big PMOS also turns on late, so the pad's
* rise-to-fall skew stays within a few ps at every corner.
xpgate   gate   stage2 vdd vdd sg13_lv_pmos w=64u  l=0.13u ng=16  $ slow gate rise
xngate   gate   stage2 vss vss sg13_lv_nmos w=40u  l=0.13u ng=10  $ fast gate fall

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------
* The switches stay small against the resistors because their on-resistance
* moves 60% between corners and the rppd segments only 5%.
xpup     up     gate   vdd vdd sg13_lv_pmos w=300u l=0.13u ng=75  $ 8 ohm, 58 ohm in all at slow
xndown   down   gate   vss vss sg13_lv_nmos w=78u  l=0.13u ng=20  $ 8 ohm

* Each leg has its own resistor to hold the crowbar current near 12 mA. The
* segments are short (l = 0.5u) because their contact heads, which have no
* sheet corner and a negative temperature coefficient, then carry a third of
* the resistance.
xrup1    up     up1    vss rppd w=13.5u l=0.5u b=0  $ 14.8 ohm, 0.9 mA/um when high
xrup2    up1    up2    vss rppd w=13.5u l=0.5u b=0  $ 14.8 ohm
xrup3    up2    pad    vss rppd w=13.5u l=0.5u b=0  $ 14.8 ohm
xrdown1  down   down1  vss rppd w=13.5u l=0.5u b=0  $ 14.8 ohm, as the pull-up
xrdown2  down1  down2  vss rppd w=13.5u l=0.5u b=0  $ 14.8 ohm
xrdown3  down2  pad    vss rppd w=13.5u l=0.5u b=0  $ 14.8 ohm

* -----------------------------------------------------------------------------
* Wires
* -----------------------------------------------------------------------------
cwgate   gate   vss 8f   $ gate rail over the switches, 40 um
cwpad    pad    vss 10f  $ driver to pad, 50 um
.ends tx_driver
