* glean_decap_4: extracted netlist whose PMOS line lost its bulk node and model
.subckt glean_decap_4 VDD VSS
X0 nh nl VDD w=1.24u l=1.01u pre_layout=0
X1 VSS nh nl VSS sg13_lv_nmos ad=0.289p pd=2.38u as=0.289p ps=2.38u w=0.85u l=1.01u pre_layout=0
Cw0 VDD VSS 1.0667e-16
.ends glean_decap_4
