* glean_fill_1: one-site filler whose .subckt line names no cell
.subckt
*.PININFO VDD:B VSS:B
.ends glean_fill_1
