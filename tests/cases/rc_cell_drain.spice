* ----------------------------------------------------------------------
* rc_cell_drain.spice    rc_cell whose rails leak 1.2 uA, past the end-of-run current
* ----------------------------------------------------------------------

.subckt rc_cell A X VDD VSS
cin   A   VSS 5f
cout  X   VSS 2f
rrail VDD VSS 1meg
sup   VDD X   VSS A up
sdown X   VSS A   VSS down
.model up   sw vt=-0.6 vh=0 ron=2k roff=1e15
.model down sw vt=0.6  vh=0 ron=5k roff=1e15
.ends rc_cell
