* glean_fill_1: one-site filler whose .subckt line is missing
*.PININFO VDD:B VSS:B
.ends glean_fill_1
