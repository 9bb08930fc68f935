* glean_fill_1: one-site filler whose *.PININFO gives VDD two directions
.subckt glean_fill_1 VDD VSS
*.PININFO VDD:B VSS:B VDD:I
.ends glean_fill_1
