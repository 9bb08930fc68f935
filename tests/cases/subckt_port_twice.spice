* glean_fill_1: one-site filler whose .subckt line lists VDD twice
.subckt glean_fill_1 VDD VSS VDD
*.PININFO VDD:B VSS:B
.ends glean_fill_1
