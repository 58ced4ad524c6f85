* =============================================================================
* rx_amp.sp  PMOS-input line amplifier with rppd loads
* =============================================================================

.subckt rx_amp inp inn outp outn vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* The tail node moves by about 0.2 V at every line edge, and the tail's gate
* overlap coupled 40 mV of that into the bias node. The capacitor holds the
* bias within 15 mV, which takes the clock converter's duty error at slow from
* -9.3 to -4.7 ps.
xmbias  bias bias vdd  vdd sg13_lv_pmos w=6u   l=0.3u  ng=1  $ 1:14.5 mirror, about 83 uA
xrbias  bias vss  vss      rppd         w=1u   l=22.9u b=0   $ 6 kohm
xcbias  bias vdd           cap_cmim     w=18u  l=18u         $ 0.49 pF

* -----------------------------------------------------------------------------
* Tail and input pair
* -----------------------------------------------------------------------------
* The pair bulk stays on vdd, so body effect lifts the common source when the
* line sits near 0 V. The kit's length mismatch is 2 nm (sigma) whatever the
* width, and at 0.13u it set most of the offset. At ff, 1.14 V and 125 C a
* 2 nm longer device moves the offset by 3.3 mV at 0.13u and by 2.4 mV at 0.14u.
xmtail  tail bias vdd  vdd sg13_lv_pmos w=87u  l=0.3u  ng=8  $ about 1.1 mA
xminp   outn inp  tail vdd sg13_lv_pmos w=128u l=0.14u ng=16
xminn   outp inn  tail vdd sg13_lv_pmos w=128u l=0.14u ng=16

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* The longer, wider pair loads the outputs more, so the loads are shorter and
* the tail larger to keep gain and bandwidth at every corner.
xrloadp outp vss  vss      rppd         w=2u   l=4.9u  b=0   $ 670 ohm, common mode 0.33 to 0.44 V
xrloadn outn vss  vss      rppd         w=2u   l=4.9u  b=0
cwoutp  outp vss  20f                                        $ 100 um to the samplers
cwoutn  outn vss  20f                                        $ 100 um to the samplers

.ends rx_amp
