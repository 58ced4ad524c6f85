* =============================================================================
* pad_esd.sp  pad capacitance and 2 kV ESD diodes
* =============================================================================

* The kit's bondpad model is empty, so the MIM capacitor stands for the pad's
* own capacitance and brings the total to 200 fF at 0.25 V.

.subckt pad_esd pad vdd vss
xup   vdd pad vss diodevdd_2kv            $ 2 kV cell, 23 fF at 0.25 V
xdown vdd pad vss diodevss_2kv            $ 2 kV cell, 30 fF at 0.25 V
xpad  pad vss cap_cmim w=9.85u l=9.85u    $ 147 fF at 1.5 fF/um2
.ends pad_esd
