* =============================================================================
* rx_amp.sp  PMOS-input line amplifier with rppd loads
* =============================================================================

.subckt rx_amp inp inn outp outn vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xmbias  bias bias vdd  vdd sg13_lv_pmos w=6u   l=0.3u  ng=1  $ 1:12 mirror, about 85 uA
xrbias  bias vss  vss      rppd         w=1u   l=22.9u b=0   $ 6 kohm

* -----------------------------------------------------------------------------
* Tail and input pair
* -----------------------------------------------------------------------------
* The pair bulk stays on vdd. Body effect then lifts the common source when the
* line sits at 0 V, which keeps the pair out of triode there.
xmtail  tail bias vdd  vdd sg13_lv_pmos w=72u  l=0.3u  ng=8  $ about 1 mA
xminp   outn inp  tail vdd sg13_lv_pmos w=96u  l=0.13u ng=12 $ near weak inversion for gm per uA
xminn   outp inn  tail vdd sg13_lv_pmos w=96u  l=0.13u ng=12

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
xrloadp outp vss  vss      rppd         w=2u   l=6.1u  b=0   $ 825 ohm, common mode 0.33 to 0.44 V
xrloadn outn vss  vss      rppd         w=2u   l=6.1u  b=0
cwoutp  outp vss  20f                                        $ 100 um to the samplers
cwoutn  outn vss  20f                                        $ 100 um to the samplers

.ends rx_amp
