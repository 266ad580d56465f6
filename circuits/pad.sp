* Pad and ESD capacitance
.subckt pad pad vdd vss

* Split the capacitance between the rails, as the ESD diodes to vdd and vss would
Cesd_up pad vdd {75f*cap_scale}
Cesd_down pad vss {75f*cap_scale}
.ends pad
