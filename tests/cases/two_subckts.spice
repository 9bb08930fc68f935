* glean_fill_1: one-site filler written twice
.subckt glean_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends glean_fill_1
.subckt glean_fill_1 VDD VSS
.ends glean_fill_1
