* glean_decap_4: cross-coupled decoupling capacitor, each gate held through the other channel
.subckt glean_decap_4 VDD VSS
*.PININFO VDD:B VSS:B
XP0 nh nl VDD VDD sg13_lv_pmos w=1.24u l=1.01u ng=1
XN0 nl nh VSS VSS sg13_lv_nmos w=0.85u l=1.01u ng=1
.ends glean_decap_4
