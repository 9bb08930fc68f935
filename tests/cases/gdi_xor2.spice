* gdi_xor2: plain 2T GDI XOR with its B_N inverter, X on the pass network
.subckt gdi_xor2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* B_N inverter
XP_BN BN B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_BN BN B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* GDI cell: gate A, PMOS diffusion B, NMOS diffusion B_N
XP_GDI X A B VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_GDI X A BN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends gdi_xor2
