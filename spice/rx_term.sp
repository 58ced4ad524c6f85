* =============================================================================
* rx_term.sp  50 ohm ground termination of the line
* =============================================================================

* Short segments (l = 0.5u) are used on purpose. Their contact heads carry a
* third of the resistance with no sheet corner and a negative temperature
* coefficient, which halves the spread over corners against a long body.

.subckt rx_term pad vss
xr1 pad  mid1 vss rppd w=16u l=0.5u b=0  $ 12.5 ohm, 0.75 mA/um at 0.6 V
xr2 mid1 mid2 vss rppd w=16u l=0.5u b=0  $ 12.5 ohm
xr3 mid2 mid3 vss rppd w=16u l=0.5u b=0  $ 12.5 ohm
xr4 mid3 vss  vss rppd w=16u l=0.5u b=0  $ 12.5 ohm
.ends rx_term
