* glean_xor2_1: 4T full-swing XNOR core, B_N inverter and output inverter
.subckt glean_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* B_N inverter
XP_BN BN B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_BN BN B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* GDI cell: gate A, PMOS diffusion B_N, NMOS diffusion B
XP_GDI XN A BN VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_GDI XN A B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* transmission gate from A to XN, on while B is high
XP_TG XN BN A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_TG XN B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* output inverter
XP_OUT X XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_OUT X XN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends glean_xor2_1
