pad_esd capacitance
* =============================================================================
* tb_pad_esd.sp  pad capacitance at 0.25 V from an AC run
* =============================================================================

vdd   vdd  0 {vdd}
vline line 0 dc 0.25 ac 1
xdut  line vdd 0 pad_esd

.control
ac lin 1 100meg 100meg
let pad_cap_ff = -imag(i(vline)) / (2 * pi * 100e6) * 1e15
print pad_cap_ff

op
let pad_leak_pa = abs(i(vline)) * 1e12
print pad_leak_pa
.endc
.end
