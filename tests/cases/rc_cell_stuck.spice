* ----------------------------------------------------------------------
* rc_cell_stuck.spice    rc_cell whose output is shorted to VSS
* ----------------------------------------------------------------------

.subckt rc_cell A X VDD VSS
cin    A VSS 5f
rstuck X VSS 1
.ends rc_cell
