* ----------------------------------------------------------------------
* rc_cell_leaky.spice    rc_cell with resistors that leak from VDD and from A
* ----------------------------------------------------------------------

.subckt rc_cell A X VDD VSS
cin   A   VSS 5f
rrail VDD VSS 12meg
rpin  A   VSS 24meg
sup   VDD X   VSS A up
sdown X   VSS A   VSS down
.model up   sw vt=-0.6 vh=0 ron=2k roff=1e15
.model down sw vt=0.6  vh=0 ron=5k roff=1e15
.ends rc_cell
