* glean_fill_1: one-site filler, rails, wells and ties only
.subckt glean_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends glean_fill_1
