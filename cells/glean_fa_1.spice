* glean_fa_1: Design 2 full adder with output inverters on S and CO, 28 devices
.subckt glean_fa_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* B_N inverter
XP_BN BN B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_BN BN B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* first core wired as XOR (PMOS diffusion B, NMOS diffusion B_N), so H = A ^ B
XP_H H A B VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_H H A BN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* transmission gate from A to H, on while B is low
XP_HT H B A VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_HT H BN A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* H_N inverter
XP_HN HN H VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_HN HN H VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* second core wired as XNOR (PMOS diffusion H_N, NMOS diffusion H), so SN = !(CI ^ H)
XP_S SN CI HN VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_S SN CI H VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* transmission gate from CI to SN, on while H is high
XP_ST SN HN CI VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_ST SN H CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* CI_N inverter
XP_CIN CIN CI VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_CIN CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* F1 on A and B_N gives NOR, restored low by B
XP_NOR NOR A BN VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_NOR NOR A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN_NORR NOR B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* F2 on A and B_N gives NAND, restored high by B
XP_NAND NAND A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_NAND NAND A BN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP_NANDR NAND B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* carry mux passing NOR while CI is high and NAND while CI is low
XN_MN CON CI NOR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP_MN CON CIN NOR VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN_MA CON CIN NAND VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP_MA CON CI NAND VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* output inverters
XP_SO S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_SO S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_CO CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_CO CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends glean_fa_1
