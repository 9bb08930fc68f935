* ----------------------------------------------------------------------
* rc_cell.spice    Ideal-switch inverter of known resistance and capacitance
* ----------------------------------------------------------------------

* the pull-up closes below 0.6 V on A and the pull-down above it
.subckt rc_cell A X VDD VSS
cin   A   VSS 5f
cout  X   VSS 2f
sup   VDD X   VSS A up
sdown X   VSS A   VSS down
.model up   sw vt=-0.6 vh=0 ron=2k roff=1e15
.model down sw vt=0.6  vh=0 ron=5k roff=1e15
.ends rc_cell
