* glean_fill_1: one-site filler that claims an input A
.subckt glean_fill_1 A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ends glean_fill_1
