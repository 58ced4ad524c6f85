* =============================================================================
* delay_line.sp  switched-load delay line, 9-bit code
* =============================================================================

.subckt delay_line in out code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd vss

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------
* delay_line_load copies the first two inverters: keep the two files equal.
* Three inverters give segment A the same sharp edge that segment B gets from
* the turn, whatever edge arrives from clock_buffer.
xin1p      in1    in     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1         $ small load on clock_buffer
xin1n      in1    in     vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1         $ small load on clock_buffer
xin2p      in2    in1    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1         $ same as the turn
xin2n      in2    in1    vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1         $ same as the turn
xin3p      start  in2    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1         $ same as the turn
xin3n      start  in2    vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1         $ same as the turn

* -----------------------------------------------------------------------------
* Segment A
* -----------------------------------------------------------------------------
xa1p       a1     start  vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2         $ drives a loaded node
xa1n       a1     start  vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=1         $ drives a loaded node
xa2p       a2     a1     vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2         $ drives a loaded node
xa2n       a2     a1     vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=1         $ drives a loaded node
xa3p       a3     a2     vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2         $ drives a loaded node
xa3n       a3     a2     vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=1         $ drives a loaded node
xa4p       a4     a3     vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2         $ drives a loaded node
xa4n       a4     a3     vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=1         $ drives a loaded node

* -----------------------------------------------------------------------------
* Turn
* -----------------------------------------------------------------------------
* Three inverters between the segments swap the edge that each segment slows,
* so rising and falling edges see the same delay at every code. The last two
* give segment B an input edge as sharp as segment A gets from the input stage.
xturn1p    turn1  a4     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1         $ same load on a4 as on b4
xturn1n    turn1  a4     vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1         $ same load on a4 as on b4
xturn2p    turn2  turn1  vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1         $ sharpens the edge
xturn2n    turn2  turn1  vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1         $ sharpens the edge
xturn3p    turn   turn2  vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1         $ same as the input stage
xturn3n    turn   turn2  vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1         $ same as the input stage

* -----------------------------------------------------------------------------
* Segment B
* -----------------------------------------------------------------------------
xb1p       b1     turn   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2         $ drives a loaded node
xb1n       b1     turn   vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=1         $ drives a loaded node
xb2p       b2     b1     vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2         $ drives a loaded node
xb2n       b2     b1     vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=1         $ drives a loaded node
xb3p       b3     b2     vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2         $ drives a loaded node
xb3n       b3     b2     vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=1         $ drives a loaded node
xb4p       b4     b3     vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2         $ drives a loaded node
xb4n       b4     b3     vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=1         $ drives a loaded node

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
* The output pair matches the first two turn inverters in size and load, so
* the edges that segment B slows meet the same stages as those of segment A.
xlastp     last   b4     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1         $ same load on b4 as on a4
xlastn     last   b4     vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1         $ same load on b4 as on a4
xoutp      out    last   vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1         $ same as turn2, drives phase_buffer
xoutn      out    last   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1         $ same as turn2, drives phase_buffer

* -----------------------------------------------------------------------------
* Switched loads
* -----------------------------------------------------------------------------
* Every cell is one switch and one MOS capacitor worth half a step. Bits 2 to
* 8 are spread evenly over the eight nodes, so each node's load follows the
* code value alone and the line is monotonic by construction. Bits 0 and 1
* sit at the same positions in both segments, so every step loads one node
* that the rising edge slows and one that the falling edge slows.
* a1
xsa1_2     a1     code2  a1_2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 2, 1 cell
xca1_2     vss    a1_2   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsa1_3     a1     code3  a1_3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2     $ bit 3, 2 cells
xca1_3     vss    a1_3   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=2     $ half a step at every corner
xsa1_4     a1     code4  a1_4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4     $ bit 4, 4 cells
xca1_4     vss    a1_4   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=4     $ half a step at every corner
xsa1_5     a1     code5  a1_5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8     $ bit 5, 8 cells
xca1_5     vss    a1_5   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=8     $ half a step at every corner
xsa1_6     a1     code6  a1_6   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16    $ bit 6, 16 cells
xca1_6     vss    a1_6   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=16    $ half a step at every corner
xsa1_7     a1     code7  a1_7   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32    $ bit 7, 32 cells
xca1_7     vss    a1_7   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=32    $ half a step at every corner
xsa1_8     a1     code8  a1_8   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64    $ bit 8, 64 cells
xca1_8     vss    a1_8   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=64    $ half a step at every corner

* a2
xsa2_0     a2     code0  a2_0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 0, 1 cell
xca2_0     vss    a2_0   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsa2_2     a2     code2  a2_2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 2, 1 cell
xca2_2     vss    a2_2   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsa2_3     a2     code3  a2_3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2     $ bit 3, 2 cells
xca2_3     vss    a2_3   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=2     $ half a step at every corner
xsa2_4     a2     code4  a2_4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4     $ bit 4, 4 cells
xca2_4     vss    a2_4   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=4     $ half a step at every corner
xsa2_5     a2     code5  a2_5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8     $ bit 5, 8 cells
xca2_5     vss    a2_5   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=8     $ half a step at every corner
xsa2_6     a2     code6  a2_6   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16    $ bit 6, 16 cells
xca2_6     vss    a2_6   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=16    $ half a step at every corner
xsa2_7     a2     code7  a2_7   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32    $ bit 7, 32 cells
xca2_7     vss    a2_7   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=32    $ half a step at every corner
xsa2_8     a2     code8  a2_8   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64    $ bit 8, 64 cells
xca2_8     vss    a2_8   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=64    $ half a step at every corner

* a3
xsa3_1     a3     code1  a3_1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 1, 1 cell
xca3_1     vss    a3_1   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsa3_2     a3     code2  a3_2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 2, 1 cell
xca3_2     vss    a3_2   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsa3_3     a3     code3  a3_3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2     $ bit 3, 2 cells
xca3_3     vss    a3_3   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=2     $ half a step at every corner
xsa3_4     a3     code4  a3_4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4     $ bit 4, 4 cells
xca3_4     vss    a3_4   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=4     $ half a step at every corner
xsa3_5     a3     code5  a3_5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8     $ bit 5, 8 cells
xca3_5     vss    a3_5   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=8     $ half a step at every corner
xsa3_6     a3     code6  a3_6   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16    $ bit 6, 16 cells
xca3_6     vss    a3_6   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=16    $ half a step at every corner
xsa3_7     a3     code7  a3_7   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32    $ bit 7, 32 cells
xca3_7     vss    a3_7   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=32    $ half a step at every corner
xsa3_8     a3     code8  a3_8   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64    $ bit 8, 64 cells
xca3_8     vss    a3_8   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=64    $ half a step at every corner

* a4
xsa4_1     a4     code1  a4_1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 1, 1 cell
xca4_1     vss    a4_1   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsa4_2     a4     code2  a4_2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 2, 1 cell
xca4_2     vss    a4_2   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsa4_3     a4     code3  a4_3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2     $ bit 3, 2 cells
xca4_3     vss    a4_3   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=2     $ half a step at every corner
xsa4_4     a4     code4  a4_4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4     $ bit 4, 4 cells
xca4_4     vss    a4_4   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=4     $ half a step at every corner
xsa4_5     a4     code5  a4_5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8     $ bit 5, 8 cells
xca4_5     vss    a4_5   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=8     $ half a step at every corner
xsa4_6     a4     code6  a4_6   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16    $ bit 6, 16 cells
xca4_6     vss    a4_6   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=16    $ half a step at every corner
xsa4_7     a4     code7  a4_7   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32    $ bit 7, 32 cells
xca4_7     vss    a4_7   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=32    $ half a step at every corner
xsa4_8     a4     code8  a4_8   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64    $ bit 8, 64 cells
xca4_8     vss    a4_8   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=64    $ half a step at every corner

* b1
xsb1_2     b1     code2  b1_2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 2, 1 cell
xcb1_2     vss    b1_2   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsb1_3     b1     code3  b1_3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2     $ bit 3, 2 cells
xcb1_3     vss    b1_3   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=2     $ half a step at every corner
xsb1_4     b1     code4  b1_4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4     $ bit 4, 4 cells
xcb1_4     vss    b1_4   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=4     $ half a step at every corner
xsb1_5     b1     code5  b1_5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8     $ bit 5, 8 cells
xcb1_5     vss    b1_5   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=8     $ half a step at every corner
xsb1_6     b1     code6  b1_6   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16    $ bit 6, 16 cells
xcb1_6     vss    b1_6   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=16    $ half a step at every corner
xsb1_7     b1     code7  b1_7   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32    $ bit 7, 32 cells
xcb1_7     vss    b1_7   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=32    $ half a step at every corner
xsb1_8     b1     code8  b1_8   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64    $ bit 8, 64 cells
xcb1_8     vss    b1_8   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=64    $ half a step at every corner

* b2
xsb2_0     b2     code0  b2_0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 0, 1 cell
xcb2_0     vss    b2_0   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsb2_2     b2     code2  b2_2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 2, 1 cell
xcb2_2     vss    b2_2   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsb2_3     b2     code3  b2_3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2     $ bit 3, 2 cells
xcb2_3     vss    b2_3   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=2     $ half a step at every corner
xsb2_4     b2     code4  b2_4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4     $ bit 4, 4 cells
xcb2_4     vss    b2_4   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=4     $ half a step at every corner
xsb2_5     b2     code5  b2_5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8     $ bit 5, 8 cells
xcb2_5     vss    b2_5   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=8     $ half a step at every corner
xsb2_6     b2     code6  b2_6   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16    $ bit 6, 16 cells
xcb2_6     vss    b2_6   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=16    $ half a step at every corner
xsb2_7     b2     code7  b2_7   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32    $ bit 7, 32 cells
xcb2_7     vss    b2_7   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=32    $ half a step at every corner
xsb2_8     b2     code8  b2_8   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64    $ bit 8, 64 cells
xcb2_8     vss    b2_8   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=64    $ half a step at every corner

* b3
xsb3_1     b3     code1  b3_1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 1, 1 cell
xcb3_1     vss    b3_1   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsb3_2     b3     code2  b3_2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 2, 1 cell
xcb3_2     vss    b3_2   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsb3_3     b3     code3  b3_3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2     $ bit 3, 2 cells
xcb3_3     vss    b3_3   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=2     $ half a step at every corner
xsb3_4     b3     code4  b3_4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4     $ bit 4, 4 cells
xcb3_4     vss    b3_4   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=4     $ half a step at every corner
xsb3_5     b3     code5  b3_5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8     $ bit 5, 8 cells
xcb3_5     vss    b3_5   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=8     $ half a step at every corner
xsb3_6     b3     code6  b3_6   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16    $ bit 6, 16 cells
xcb3_6     vss    b3_6   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=16    $ half a step at every corner
xsb3_7     b3     code7  b3_7   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32    $ bit 7, 32 cells
xcb3_7     vss    b3_7   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=32    $ half a step at every corner
xsb3_8     b3     code8  b3_8   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64    $ bit 8, 64 cells
xcb3_8     vss    b3_8   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=64    $ half a step at every corner

* b4
xsb4_1     b4     code1  b4_1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 1, 1 cell
xcb4_1     vss    b4_1   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsb4_2     b4     code2  b4_2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1         $ bit 2, 1 cell
xcb4_2     vss    b4_2   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1         $ half a step at every corner
xsb4_3     b4     code3  b4_3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2     $ bit 3, 2 cells
xcb4_3     vss    b4_3   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=2     $ half a step at every corner
xsb4_4     b4     code4  b4_4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4     $ bit 4, 4 cells
xcb4_4     vss    b4_4   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=4     $ half a step at every corner
xsb4_5     b4     code5  b4_5   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8     $ bit 5, 8 cells
xcb4_5     vss    b4_5   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=8     $ half a step at every corner
xsb4_6     b4     code6  b4_6   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16    $ bit 6, 16 cells
xcb4_6     vss    b4_6   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=16    $ half a step at every corner
xsb4_7     b4     code7  b4_7   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32    $ bit 7, 32 cells
xcb4_7     vss    b4_7   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=32    $ half a step at every corner
xsb4_8     b4     code8  b4_8   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64    $ bit 8, 64 cells
xcb4_8     vss    b4_8   vss    vss  sg13_lv_nmos w=0.37u l=0.5u  ng=1 m=64    $ half a step at every corner

* -----------------------------------------------------------------------------
* Code decoupling
* -----------------------------------------------------------------------------
* Each switch gate couples its node swing into the code line. Without these
* capacitors a code driven through 1 kohm bounces by tens of mV, which moves
* the rising and falling delays apart by up to 40 ps at the slow corner. Each
* bit gets gate area in proportion to its switches, so all code lines settle
* with the same time constant from equal drivers; with 1 kohm that is about
* 0.6 ns, and a code change must allow for it.
xdecap8    vss    code8  vss    vss  sg13_lv_nmos w=1.6u  l=1u    ng=1 m=32    $ bit 8, one unit for 16 switches
xdecap7    vss    code7  vss    vss  sg13_lv_nmos w=1.6u  l=1u    ng=1 m=16    $ bit 7, one unit for 16 switches
xdecap6    vss    code6  vss    vss  sg13_lv_nmos w=1.6u  l=1u    ng=1 m=8     $ bit 6, one unit for 16 switches
xdecap5    vss    code5  vss    vss  sg13_lv_nmos w=1.6u  l=1u    ng=1 m=4     $ bit 5, one unit for 16 switches
xdecap4    vss    code4  vss    vss  sg13_lv_nmos w=1.6u  l=1u    ng=1 m=2     $ bit 4, one unit for 16 switches
xdecap3    vss    code3  vss    vss  sg13_lv_nmos w=1.6u  l=1u    ng=1         $ bit 3, one unit for 16 switches
xdecap2    vss    code2  vss    vss  sg13_lv_nmos w=0.8u  l=1u    ng=1         $ bit 2, half a unit for 8 switches

.ends delay_line
