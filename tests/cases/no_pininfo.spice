* glean_fill_1: one-site filler whose pin list is missing
.subckt glean_fill_1 VDD VSS
.ends glean_fill_1
