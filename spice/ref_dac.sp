* =============================================================================
* ref_dac.sp  6-bit R-2R reference scaled to 0.70 V
* =============================================================================

.subckt ref_dac code0 code1 code2 code3 code4 code5 vref vdd vss

* -----------------------------------------------------------------------------
* Code buffers
* -----------------------------------------------------------------------------
* Two inverters per bit keep the code polarity, so code 0 drives every leg to
* vss and vref sits at vss, within about 1 uV of leakage.
xmpre0p  bar0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum, one leg driver of load
xmpre0n  bar0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpre1p  bar1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpre1n  bar1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpre2p  bar2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpre2n  bar2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpre3p  bar3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpre3n  bar3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpre4p  bar4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpre4n  bar4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpre5p  bar5 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpre5n  bar5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Leg drivers
* -----------------------------------------------------------------------------
* The MSB step moves with the difference between the pmos and nmos on
* resistance, which shifts with corner. Wide switches keep that error near
* 0.1 LSB at slow and fast.
xmleg0p  leg0 bar0  vdd vdd sg13_lv_pmos w=15u  l=0.13u ng=4 $ 135 ohm on at typical
xmleg0n  leg0 bar0  vss vss sg13_lv_nmos w=6u   l=0.13u ng=2 $ 107 ohm on at typical
xmleg1p  leg1 bar1  vdd vdd sg13_lv_pmos w=15u  l=0.13u ng=4
xmleg1n  leg1 bar1  vss vss sg13_lv_nmos w=6u   l=0.13u ng=2
xmleg2p  leg2 bar2  vdd vdd sg13_lv_pmos w=15u  l=0.13u ng=4
xmleg2n  leg2 bar2  vss vss sg13_lv_nmos w=6u   l=0.13u ng=2
xmleg3p  leg3 bar3  vdd vdd sg13_lv_pmos w=15u  l=0.13u ng=4
xmleg3n  leg3 bar3  vss vss sg13_lv_nmos w=6u   l=0.13u ng=2
xmleg4p  leg4 bar4  vdd vdd sg13_lv_pmos w=15u  l=0.13u ng=4
xmleg4n  leg4 bar4  vss vss sg13_lv_nmos w=6u   l=0.13u ng=2
xmleg5p  leg5 bar5  vdd vdd sg13_lv_pmos w=15u  l=0.13u ng=4
xmleg5n  leg5 bar5  vss vss sg13_lv_nmos w=6u   l=0.13u ng=2

* -----------------------------------------------------------------------------
* R-2R ladder, R = 3 kohm
* -----------------------------------------------------------------------------
* Each 2R leg is short by the mean on resistance of its driver. The resistors
* are 2 um wide because 1 um ones left the MSB step up to 0.57 LSB off over
* 30 mismatch samples.
xrleg0   leg0  node0 vss rppd w=2u l=45.06u b=0 $ 5.86 kohm
xrleg1   leg1  node1 vss rppd w=2u l=45.06u b=0
xrleg2   leg2  node2 vss rppd w=2u l=45.06u b=0
xrleg3   leg3  node3 vss rppd w=2u l=45.06u b=0
xrleg4   leg4  node4 vss rppd w=2u l=45.06u b=0
xrleg5   leg5  vref  vss rppd w=2u l=45.06u b=0
xrend    node0 vss   vss rppd w=2u l=46.02u b=0 $ 6 kohm
xrser0   node0 node1 vss rppd w=2u l=22.88u b=0 $ 3 kohm
xrser1   node1 node2 vss rppd w=2u l=22.88u b=0
xrser2   node2 node3 vss rppd w=2u l=22.88u b=0
xrser3   node3 node4 vss rppd w=2u l=22.88u b=0
xrser4   node4 vref  vss rppd w=2u l=22.88u b=0

* -----------------------------------------------------------------------------
* Scaling and decoupling
* -----------------------------------------------------------------------------
xrshunt  vref  vss   vss rppd w=2u l=33.37u b=0 $ 4.36 kohm puts code 63 at 0.70 V
* The amplifier's 96 um input device kicks charge into vref on every edge of
* the line. The capacitor holds that near 8 mV peak to peak and still lets
* vref settle to half a step in 44 ns at the slow corner.
xcdecap  vref  vss   cap_cmim w=51.5u l=51.5u  $ 4 pF
cwref    vref  vss   10f                       $ 50 um to rx_amp

.ends ref_dac
