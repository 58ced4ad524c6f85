* =============================================================================
* tx_retimer.sp  8:4 retimer from the byte clock to mux bits
* =============================================================================

* Bit k is launched by a TSPC flop on ph(k+2), two UI ahead of its mux window.
* Each flop takes d(k) on its first edge of the byte and d(k+4) on its second.
* Flops 0 and 1 select with clk320 itself. Flops 2 and 3 sample on or just
* after clk320 edges, so they select with clk320 retimed on ph2, and d7 is held
* in a latch because flop 3 takes it after the next byte has arrived.

.subckt tx_retimer d0 d1 d2 d3 d4 d5 d6 d7 clk320 ph0 ph1 ph2 ph3
+ q0 q1 q2 q3 vdd vss

* -----------------------------------------------------------------------------
* Byte clock and late select
* -----------------------------------------------------------------------------
xpclkb      clk_b         clk320        vdd           vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ light load on the logic
xnclkb      clk_b         clk320        vss           vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ half the PMOS
xpclk       clk           clk_b         vdd           vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  $ four gates, the latch and a flop
xnclk       clk           clk_b         vss           vss  sg13_lv_nmos  w=2u    l=0.13u ng=1  $ half the PMOS

* High from 2 UI to 6 UI of the byte
xplatea     p1_late       clk           vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stage 1
xplateb     stage1_late   ph2           p1_late       vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stacked, twice the NMOS
xnlatea     stage1_late   clk           vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum
xplatec     stage2_late   ph2           vdd           vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  $ precharge, light
xnlateb     stage2_late   stage1_late   n2_late       vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xnlatec     n2_late       ph2           vss           vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xplated     late_n        stage2_late   vdd           vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1  $ stage 3
xnlated     late_n        ph2           n3_late       vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xnlatee     n3_late       stage2_late   vss           vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xplatef     late          late_n        vdd           vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  $ four select gates
xnlatef     late          late_n        vss           vss  sg13_lv_nmos  w=2u    l=0.13u ng=1  $ half the PMOS
xpinvlate   late_b        late          vdd           vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ four select gates
xninvlate   late_b        late          vss           vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ half the PMOS

* -----------------------------------------------------------------------------
* d7 latch, open while clk320 is low
* -----------------------------------------------------------------------------
xphold1     hold_p        d7            vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ minimum clocked inverter
xphold2     hold7_n       clk           hold_p        vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ minimum clocked inverter
xnhold2     hold7_n       clk_b         hold_n        vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum clocked inverter
xnhold1     hold_n        d7            vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum clocked inverter
xphold3     hold7         hold7_n       vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ drives one select gate
xnhold3     hold7         hold7_n       vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ half the PMOS

* -----------------------------------------------------------------------------
* Bit 0, launched on ph2
* -----------------------------------------------------------------------------
xnlow0      d0            clk           data0         vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ gate into one flop input
xplow0      d0            clk_b         data0         vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ gate into one flop input
xnhigh0     d4            clk_b         data0         vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ gate into one flop input
xphigh0     d4            clk           data0         vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ gate into one flop input
xp0a        p1_0          data0         vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stage 1
xp0b        stage1_0      ph2           p1_0          vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stacked, twice the NMOS
xn0a        stage1_0      data0         vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum
xp0c        stage2_0      ph2           vdd           vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  $ precharge, light
xn0b        stage2_0      stage1_0      n2_0          vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xn0c        n2_0          ph2           vss           vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xp0d        q0_n          stage2_0      vdd           vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1  $ stage 3
xn0d        q0_n          ph2           n3_0          vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xn0e        n3_0          stage2_0      vss           vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xp0f        q0            q0_n          vdd           vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  $ mux input and 20 um of wire
xn0f        q0            q0_n          vss           vss  sg13_lv_nmos  w=2u    l=0.13u ng=1  $ half the PMOS

* -----------------------------------------------------------------------------
* Bit 1, launched on ph3
* -----------------------------------------------------------------------------
xnlow1      d1            clk           data1         vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ gate into one flop input
xplow1      d1            clk_b         data1         vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ gate into one flop input
xnhigh1     d5            clk_b         data1         vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ gate into one flop input
xphigh1     d5            clk           data1         vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ gate into one flop input
xp1a        p1_1          data1         vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stage 1
xp1b        stage1_1      ph3           p1_1          vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stacked, twice the NMOS
xn1a        stage1_1      data1         vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum
xp1c        stage2_1      ph3           vdd           vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  $ precharge, light
xn1b        stage2_1      stage1_1      n2_1          vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xn1c        n2_1          ph3           vss           vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xp1d        q1_n          stage2_1      vdd           vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1  $ stage 3
xn1d        q1_n          ph3           n3_1          vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xn1e        n3_1          stage2_1      vss           vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xp1f        q1            q1_n          vdd           vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  $ mux input and 20 um of wire
xn1f        q1            q1_n          vss           vss  sg13_lv_nmos  w=2u    l=0.13u ng=1  $ half the PMOS

* -----------------------------------------------------------------------------
* Bit 2, launched on ph0
* -----------------------------------------------------------------------------
xnlow2      d2            late          data2         vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ gate into one flop input
xplow2      d2            late_b        data2         vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ gate into one flop input
xnhigh2     d6            late_b        data2         vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ gate into one flop input
xphigh2     d6            late          data2         vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ gate into one flop input
xp2a        p1_2          data2         vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stage 1
xp2b        stage1_2      ph0           p1_2          vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stacked, twice the NMOS
xn2a        stage1_2      data2         vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum
xp2c        stage2_2      ph0           vdd           vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  $ precharge, light
xn2b        stage2_2      stage1_2      n2_2          vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xn2c        n2_2          ph0           vss           vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xp2d        q2_n          stage2_2      vdd           vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1  $ stage 3
xn2d        q2_n          ph0           n3_2          vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xn2e        n3_2          stage2_2      vss           vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xp2f        q2            q2_n          vdd           vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  $ mux input and 20 um of wire
xn2f        q2            q2_n          vss           vss  sg13_lv_nmos  w=2u    l=0.13u ng=1  $ half the PMOS

* -----------------------------------------------------------------------------
* Bit 3, launched on ph1
* -----------------------------------------------------------------------------
xnlow3      d3            late          data3         vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ gate into one flop input
xplow3      d3            late_b        data3         vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ gate into one flop input
xnhigh3     hold7         late_b        data3         vss  sg13_lv_nmos  w=1u    l=0.13u ng=1  $ gate into one flop input
xphigh3     hold7         late          data3         vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  $ gate into one flop input
xp3a        p1_3          data3         vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stage 1
xp3b        stage1_3      ph1           p1_3          vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ stacked, twice the NMOS
xn3a        stage1_3      data3         vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  $ minimum
xp3c        stage2_3      ph1           vdd           vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  $ precharge, light
xn3b        stage2_3      stage1_3      n2_3          vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xn3c        n2_3          ph1           vss           vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  $ evaluates ahead of stage 3
xp3d        q3_n          stage2_3      vdd           vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1  $ stage 3
xn3d        q3_n          ph1           n3_3          vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xn3e        n3_3          stage2_3      vss           vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  $ weak, limits the stage 3 dip
xp3f        q3            q3_n          vdd           vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  $ mux input and 20 um of wire
xn3f        q3            q3_n          vss           vss  sg13_lv_nmos  w=2u    l=0.13u ng=1  $ half the PMOS

* -----------------------------------------------------------------------------
* Wires
* -----------------------------------------------------------------------------
cwq0        q0            vss  4f  $ to the mux, 20 um
cwq1        q1            vss  4f  $ to the mux, 20 um
cwq2        q2            vss  4f  $ to the mux, 20 um
cwq3        q3            vss  4f  $ to the mux, 20 um
cwclk       clk           vss  6f  $ byte clock to four gates, the latch and a flop, 30 um
cwlate      late          vss  4f  $ late select to four gates, 20 um
.ends tx_retimer
