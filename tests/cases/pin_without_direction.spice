* glean_tiehl: tie cell whose *.PININFO gives L no direction
.subckt glean_tiehl H L VDD VSS
*.PININFO H:O VDD:B VSS:B
XP0 H L VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0 L H VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends glean_tiehl
