* =============================================================================
* channel.sp  coupled three-trace package channel model
* =============================================================================
*
* Pads are not part of this model. Every end that a lane uses needs its own
* 200 fF (pad_esd), and a quiet line needs 50 ohm at both ends.

.subckt channel3 near1 near2 near3 far1 far2 far3

* -----------------------------------------------------------------------------
* Trace constants per mm
* -----------------------------------------------------------------------------
* Loss is mostly resistive. A copper trace reaches 3 dB at 1.28 GHz over
* 20 mm only when its cross-section is close to the skin depth, so the skin
* effect rises gently and dielectric loss is a small share.

.param length    = 20        $ mm
.param sections  = 20        $ 1 mm each, settled for 40 ps edges
.param step      = {length/sections}

.param rdc       = 1.86      $ ohm/mm, copper about 3 um by 3 um
.param fskin     = 2e9       $ Hz, skin depth near half the thickness
.param lext      = 275e-12   $ H/mm, with lskin 50 ohm and 6.4 ps/mm at 5 GHz
.param ctotal    = 128e-15   $ F/mm at high frequency, ground and neighbours
.param tandelta  = 0.015     $ build-up film
.param fpole     = 3.5e9     $ Hz, centre of the dielectric loss band

* Inductive coupling above cm/ctotal gives far-end crosstalk, as on a trace
* whose field is partly in air or solder mask.

.param kadjacent = 0.10      $ inductive coupling to each neighbour
.param kacross   = 0.03      $ inductive coupling of the two neighbours
.param cm        = 7.5e-15   $ F/mm to each neighbour, 6 % of ctotal

* -----------------------------------------------------------------------------
* Conductor
* -----------------------------------------------------------------------------
* One R||L branch follows rdc*sqrt(1 + j*f/fskin) within 10 % in resistance
* up to 10 GHz. Its inductance is the internal inductance at low frequency.

.subckt conductor a b
rseries a p {rdc*step}
rskin   p b {3.707*rdc*step}
lskin   p b {3.707*rdc*step/(6.2832*9.66*fskin)}
.ends conductor

* -----------------------------------------------------------------------------
* Dielectric
* -----------------------------------------------------------------------------
* One Debye pole gives a loss tangent of 0.012 to 0.018 from 1.28 GHz to
* 10 GHz, peaking at fpole.

.subckt dielectric n cap=1e-15
cinf  n 0 {cap}
rpole n d {1/(6.2832*fpole*2.5*tandelta*cap)}
cpole d 0 {2.5*tandelta*cap}
.ends dielectric

* -----------------------------------------------------------------------------
* Coupled section
* -----------------------------------------------------------------------------

.subckt series a1 a2 a3 b1 b2 b3
xconductor1 a1 m1 conductor
xconductor2 a2 m2 conductor
xconductor3 a3 m3 conductor
lext1       m1 b1 {lext*step}
lext2       m2 b2 {lext*step}
lext3       m3 b3 {lext*step}
kadjacent12 lext1 lext2 {kadjacent}
kadjacent23 lext2 lext3 {kadjacent}
kacross13   lext1 lext3 {kacross}
.ends series

.subckt shunt n1 n2 n3 share=1
xdielectric1 n1 dielectric cap={(ctotal-cm)*step*share}
xdielectric2 n2 dielectric cap={(ctotal-2*cm)*step*share}
xdielectric3 n3 dielectric cap={(ctotal-cm)*step*share}
cmutual12    n1 n2 {cm*step*share}
cmutual23    n2 n3 {cm*step*share}
.ends shunt

* -----------------------------------------------------------------------------
* Ladder
* -----------------------------------------------------------------------------
* Pi sections, so each end gets half a shunt.

xshunt0   near1  near2  near3  shunt share=0.5
xseries1  near1  near2  near3  s1_1   s1_2   s1_3   series
xshunt1   s1_1   s1_2   s1_3   shunt
xseries2  s1_1   s1_2   s1_3   s2_1   s2_2   s2_3   series
xshunt2   s2_1   s2_2   s2_3   shunt
xseries3  s2_1   s2_2   s2_3   s3_1   s3_2   s3_3   series
xshunt3   s3_1   s3_2   s3_3   shunt
xseries4  s3_1   s3_2   s3_3   s4_1   s4_2   s4_3   series
xshunt4   s4_1   s4_2   s4_3   shunt
xseries5  s4_1   s4_2   s4_3   s5_1   s5_2   s5_3   series
xshunt5   s5_1   s5_2   s5_3   shunt
xseries6  s5_1   s5_2   s5_3   s6_1   s6_2   s6_3   series
xshunt6   s6_1   s6_2   s6_3   shunt
xseries7  s6_1   s6_2   s6_3   s7_1   s7_2   s7_3   series
xshunt7   s7_1   s7_2   s7_3   shunt
xseries8  s7_1   s7_2   s7_3   s8_1   s8_2   s8_3   series
xshunt8   s8_1   s8_2   s8_3   shunt
xseries9  s8_1   s8_2   s8_3   s9_1   s9_2   s9_3   series
xshunt9   s9_1   s9_2   s9_3   shunt
xseries10 s9_1   s9_2   s9_3   s10_1  s10_2  s10_3  series
xshunt10  s10_1  s10_2  s10_3  shunt
xseries11 s10_1  s10_2  s10_3  s11_1  s11_2  s11_3  series
xshunt11  s11_1  s11_2  s11_3  shunt
xseries12 s11_1  s11_2  s11_3  s12_1  s12_2  s12_3  series
xshunt12  s12_1  s12_2  s12_3  shunt
xseries13 s12_1  s12_2  s12_3  s13_1  s13_2  s13_3  series
xshunt13  s13_1  s13_2  s13_3  shunt
xseries14 s13_1  s13_2  s13_3  s14_1  s14_2  s14_3  series
xshunt14  s14_1  s14_2  s14_3  shunt
xseries15 s14_1  s14_2  s14_3  s15_1  s15_2  s15_3  series
xshunt15  s15_1  s15_2  s15_3  shunt
xseries16 s15_1  s15_2  s15_3  s16_1  s16_2  s16_3  series
xshunt16  s16_1  s16_2  s16_3  shunt
xseries17 s16_1  s16_2  s16_3  s17_1  s17_2  s17_3  series
xshunt17  s17_1  s17_2  s17_3  shunt
xseries18 s17_1  s17_2  s17_3  s18_1  s18_2  s18_3  series
xshunt18  s18_1  s18_2  s18_3  shunt
xseries19 s18_1  s18_2  s18_3  s19_1  s19_2  s19_3  series
xshunt19  s19_1  s19_2  s19_3  shunt
xseries20 s19_1  s19_2  s19_3  far1   far2   far3   series
xshunt20  far1   far2   far3   shunt share=0.5

.ends channel3
