tb_rx_amp
* =============================================================================
* tb_rx_amp.sp  rx_amp gain, bandwidth, noise and input range
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vddamp  vdda  0     {vdd}
vss     vss   0     0

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* The line comes from a 50 ohm driver into the 50 ohm termination, so 25 ohm.
* A 0 V source splits the common mode from the step on inp.
vcm     cm    0     dc 0.25
vstep   linep cm    dc 0 ac 1
rline   linep inp   25
vref    refs  cm    dc 0
rref    refs  inn   50

xamp    inp   inn   outp outn vdda vss rx_amp

* -----------------------------------------------------------------------------
* Four samplers, two evaluating and two in reset
* -----------------------------------------------------------------------------
rclkh   vdd   clkh  1k
rclkl   clkl  vss   1k
xsample0 outp outn clkh q0 qb0 vdd vss sampler
xsample1 outp outn clkh q1 qb1 vdd vss sampler
xsample2 outp outn clkl q2 qb2 vdd vss sampler
xsample3 outp outn clkl q3 qb3 vdd vss sampler

.control
* -----------------------------------------------------------------------------
* Operating point at the reference
* -----------------------------------------------------------------------------
op
let supply_ma  = -i(vddamp)*1000
let power_mw   = supply_ma*v(vdda)
let out_cm_v   = (v(outp)+v(outn))/2
print supply_ma power_mw out_cm_v

* -----------------------------------------------------------------------------
* Bandwidth with the sampler load
* -----------------------------------------------------------------------------
ac dec 50 1meg 100g
let response = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac gain find response at=1meg
let corner = gain/sqrt(2)
meas ac bw when response=corner fall=1
let bw_ghz = bw/1e9
print gain bw_ghz

* -----------------------------------------------------------------------------
* Gain over the input range, reference tracking the line
* -----------------------------------------------------------------------------
alter vstep dc = 0.005
dc vcm 0 0.7 0.01
let high = v(outp)-v(outn)
let swing = v(inp)-v(inn)
alter vstep dc = -0.005
dc vcm 0 0.7 0.01
let low = v(outp)-v(outn)
let slope = (dc1.high-low)/(dc1.swing-(v(inp)-v(inn)))
let gain_cm0   = slope[0]
let gain_cm0p1 = slope[10]
let gain_cm0p5 = slope[50]
let gain_cm0p6 = slope[60]
let gain_cm0p7 = slope[70]
let gain_min   = vecmin(slope)
print gain_cm0 gain_cm0p1 gain_cm0p5 gain_cm0p6 gain_cm0p7 gain_min

* Common-mode span over which the gain stays at 3 or more
let range_low_v = -1
let range_high_v = -1
let index = 0
while index lt 71
  if slope[index] ge 3
    if range_low_v lt 0
      let range_low_v = index*0.01
    end
    let range_high_v = index*0.01
  end
  let index = index + 1
end
print range_low_v range_high_v

* -----------------------------------------------------------------------------
* Noise at the reference
* -----------------------------------------------------------------------------
* The output noise is integrated far past the amplifier's poles and referred
* to the input by the gain at 1 MHz. The 25 and 50 ohm sources are counted.
alter vstep dc = 0
alter vcm dc = 0.25
noise v(outp,outn) vstep dec 20 1meg 100g
let out_noise_mv   = onoise_total*1000
let input_noise_uv = onoise_total/ac1.gain*1e6
print out_noise_mv input_noise_uv
.endc

.end
