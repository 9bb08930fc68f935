* fa_design2: the published 22-device Design 2 full adder, S and CO on pass networks
.subckt fa_design2 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* B_N inverter
XP_BN BN B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_BN BN B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* first 4T XOR (PMOS diffusion B, NMOS diffusion B_N), H = A ^ B
XP_H H A B VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_H H A BN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP_HT H B A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_HT H BN A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* H_N inverter
XP_HN HN H VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_HN HN H VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* second 4T XOR (PMOS diffusion H, NMOS diffusion H_N), S = CI ^ H on the pass network
XP_S S CI H VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_S S CI HN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP_ST S H CI VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_ST S HN CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* CI_N inverter
XP_CIN CIN CI VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_CIN CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* F1 on B_N and A gives AND, and H, which is 1 at A = 0 and B = 1, pulls its weak low down
XP_AND AND BN A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_AND AND BN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN_ANDR AND H VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* F2 on B_N and A gives OR, and H_N, which is 0 at A = 1 and B = 0, pulls its weak high up
XP_OR OR BN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_OR OR BN A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP_ORR OR HN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* 2T GDI carry mux on CI_N: PMOS passes OR while CI is high, NMOS passes AND while CI is low
XP_MUX CO CIN OR VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_MUX CO CIN AND VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends fa_design2
