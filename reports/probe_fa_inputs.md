# Probe of the glean_fa_1 inputs

## 1 Schematic and conditions

The probe simulates the schematic of glean_fa_1, included from the cells folder, with no layout. Inverters make B_N, H_N and CI_N. A 4T core wired as XOR gives H = A ^ B, and a second 4T core on CI, H and H_N, wired as XNOR, gives SN. F1 and F2 on A and B_N give NOR and NAND of A and B, each with a restore device gated by B. A transmission-gate pair driven by CI and CI_N passes NOR while CI = 1 and NAND while CI = 0 onto CON. Output inverters on SN and CON drive S and CO. A reaches diffusion through the first core's transmission gate, B through the first core's GDI cell and CI through the second core's transmission gate. The 28 devices are given in the following table.

| device | drain | gate | source | model | w (um) | l (um) |
|---|---|---|---|---|---|---|
| XP_BN | BN | B | VDD | sg13_lv_pmos | 0.450 | 0.130 |
| XN_BN | BN | B | VSS | sg13_lv_nmos | 0.300 | 0.130 |
| XP_H | H | A | B | sg13_lv_pmos | 0.450 | 0.130 |
| XN_H | H | A | BN | sg13_lv_nmos | 0.300 | 0.130 |
| XP_HT | H | B | A | sg13_lv_pmos | 0.450 | 0.130 |
| XN_HT | H | BN | A | sg13_lv_nmos | 0.300 | 0.130 |
| XP_HN | HN | H | VDD | sg13_lv_pmos | 0.450 | 0.130 |
| XN_HN | HN | H | VSS | sg13_lv_nmos | 0.300 | 0.130 |
| XP_S | SN | CI | HN | sg13_lv_pmos | 0.450 | 0.130 |
| XN_S | SN | CI | H | sg13_lv_nmos | 0.300 | 0.130 |
| XP_ST | SN | HN | CI | sg13_lv_pmos | 0.450 | 0.130 |
| XN_ST | SN | H | CI | sg13_lv_nmos | 0.300 | 0.130 |
| XP_CIN | CIN | CI | VDD | sg13_lv_pmos | 0.450 | 0.130 |
| XN_CIN | CIN | CI | VSS | sg13_lv_nmos | 0.300 | 0.130 |
| XP_NOR | NOR | A | BN | sg13_lv_pmos | 0.450 | 0.130 |
| XN_NOR | NOR | A | VSS | sg13_lv_nmos | 0.300 | 0.130 |
| XN_NORR | NOR | B | VSS | sg13_lv_nmos | 0.300 | 0.130 |
| XP_NAND | NAND | A | VDD | sg13_lv_pmos | 0.450 | 0.130 |
| XN_NAND | NAND | A | BN | sg13_lv_nmos | 0.300 | 0.130 |
| XP_NANDR | NAND | B | VDD | sg13_lv_pmos | 0.450 | 0.130 |
| XN_MN | CON | CI | NOR | sg13_lv_nmos | 0.300 | 0.130 |
| XP_MN | CON | CIN | NOR | sg13_lv_pmos | 0.450 | 0.130 |
| XN_MA | CON | CIN | NAND | sg13_lv_nmos | 0.300 | 0.130 |
| XP_MA | CON | CI | NAND | sg13_lv_pmos | 0.450 | 0.130 |
| XP_SO | S | SN | VDD | sg13_lv_pmos | 1.120 | 0.130 |
| XN_SO | S | SN | VSS | sg13_lv_nmos | 0.740 | 0.130 |
| XP_CO | CO | CON | VDD | sg13_lv_pmos | 1.120 | 0.130 |
| XN_CO | CO | CON | VSS | sg13_lv_nmos | 0.740 | 0.130 |

Every run is one single-threaded ngspice transient with a time step of at most 10 ps, at both corners of the following table, which are the model sections of the kit's cornerMOSlv.lib. Every input is driven by sg13g2_inv_1 whose input ramps in 50 ps.

| corner | model section | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C |
| ss | mos_ss | 1.08 V | 125 C |

The logic decks (for example logic_ss_110) enter each input state from its complement, so S and CO start at the opposite rails, with four sg13g2_inv_1 inputs on each of S and CO. The level of S, CO and every internal node is read 10 ns after the edge and compared with the level that the logic gives, in percent of VDD. The bound is 10 %.

The excursion decks (for example excursion_tt_011_a) carry 300 fF on S and on CO. One input, or a pair of inputs, toggles at 1 ns and toggles back at 11 ns, while the other inputs are held at 0 or 1. Both rising and falling edges and, for pairs, both equal and opposite edges are covered in every state. S and CO must settle within 1 % of VDD at the end of each 10 ns window. The figure is the largest distance of each static input from its rail in the window, in percent of VDD. The bound is 10 % at both corners (GLEAN architecture, section 10).

## 2 Logic

The logic is the hand calculation for this check: S = A ^ B ^ CI, CO is the majority of A, B and CI, H = A ^ B, SN and CON are the complements of S and CO, and NOR, NAND, B_N, H_N and CI_N follow from their names. The largest distance of any node from the level the logic gives is listed in the following table for each state, with the node named.

| A B CI | expected S CO | tt largest distance | ss largest distance |
|---|---|---|---|
| 0 0 0 | 0 0 | 8.333e-05 % (BN) | 0.0002778 % (SN) |
| 0 0 1 | 1 0 | 8.333e-05 % (BN) | 0.0004539 % (SN) |
| 0 1 0 | 1 0 | 8.333e-05 % (S) | 0.0001852 % (H) |
| 0 1 1 | 0 1 | 8.333e-05 % (H) | 0.000204 % (CON) |
| 1 0 0 | 1 0 | 3.859e-05 % (CO) | 0.0001852 % (H) |
| 1 0 1 | 0 1 | 8.333e-05 % (H) | 0.0002469 % (CON) |
| 1 1 0 | 0 1 | 9.324e-05 % (NAND) | 0.0006133 % (CON) |
| 1 1 1 | 1 1 | 0.0003157 % (CIN) | 0.0008783 % (SN) |

The largest distance is 0.0008783 %, on SN in deck logic_ss_111, so the bound is met.

## 3 Static-input excursion

The largest excursion of each static input is given in the following table for every state, in percent of VDD. A blank entry is an input that switches in that state.

| state | A tt | A ss | B tt | B ss | CI tt | CI ss |
|---|---|---|---|---|---|---|
| B held low, CI held low, A falling |  |  | 2.4 % | 2.252 % | 1.122 % | 1.027 % |
| B held low, CI held high, A falling |  |  | 2.387 % | 2.268 % | 1.182 % | 1.039 % |
| B held high, CI held low, A falling |  |  | 8.161 % | 7.548 % | 4.51 % | 4.2 % |
| B held high, CI held high, A falling |  |  | 8.77 % | 8.091 % | 6.616 % | 6.343 % |
| B held low, CI held low, A rising |  |  | 1.783 % | 1.763 % | 4.121 % | 3.85 % |
| B held low, CI held high, A rising |  |  | 1.467 % | 1.532 % | 7.349 % | 6.875 % |
| B held high, CI held low, A rising |  |  | 3.235 % | 3.066 % | 1.046 % | 0.9074 % |
| B held high, CI held high, A rising |  |  | 3.35 % | 3.17 % | 1.387 % | 1.189 % |
| A held low, CI held low, B falling | 4.074 % | 3.692 % |  |  | 1.063 % | 1.019 % |
| A held low, CI held high, B falling | 3.799 % | 3.45 % |  |  | 1.069 % | 0.9558 % |
| A held high, CI held low, B falling | 4.156 % | 3.94 % |  |  | 4.596 % | 4.249 % |
| A held high, CI held high, B falling | 6.473 % | 6.076 % |  |  | 6.742 % | 6.337 % |
| A held low, CI held low, B rising | 2.347 % | 2.411 % |  |  | 4.15 % | 3.88 % |
| A held low, CI held high, B rising | 1.986 % | 2.017 % |  |  | 7.022 % | 6.622 % |
| A held high, CI held low, B rising | 3.528 % | 3.368 % |  |  | 1.032 % | 0.8956 % |
| A held high, CI held high, B rising | 3.677 % | 3.49 % |  |  | 1.382 % | 1.184 % |
| A held low, B held low, CI falling | 1.65 % | 1.505 % | 0.3167 % | 0.2866 % |  |  |
| A held low, B held high, CI falling | 0.3285 % | 0.3325 % | 1.693 % | 1.555 % |  |  |
| A held high, B held low, CI falling | 1.726 % | 1.598 % | 0.237 % | 0.2394 % |  |  |
| A held high, B held high, CI falling | 0.7209 % | 0.6881 % | 0.3518 % | 0.3532 % |  |  |
| A held low, B held low, CI rising | 3.851 % | 3.5 % | 0.1786 % | 0.2167 % |  |  |
| A held low, B held high, CI rising | 0.2906 % | 0.3222 % | 1.644 % | 1.533 % |  |  |
| A held high, B held low, CI rising | 1.652 % | 1.559 % | 0.2173 % | 0.2403 % |  |  |
| A held high, B held high, CI rising | 0.6188 % | 0.5942 % | 0.2891 % | 0.2887 % |  |  |
| CI held low, A falling, B falling |  |  |  |  | 1.652 % | 1.507 % |
| CI held high, A falling, B falling |  |  |  |  | 1.479 % | 1.384 % |
| CI held low, A falling, B rising |  |  |  |  | 0.4588 % | 0.4155 % |
| CI held high, A falling, B rising |  |  |  |  | 0.559 % | 0.4789 % |
| B held low, A falling, CI falling |  |  | 2.76 % | 2.597 % |  |  |
| B held high, A falling, CI falling |  |  | 8.551 % | 7.895 % |  |  |
| B held low, A falling, CI rising |  |  | 2.131 % | 2.003 % |  |  |
| B held high, A falling, CI rising |  |  | 7.305 % | 6.734 % |  |  |
| CI held low, A rising, B falling |  |  |  |  | 0.1913 % | 0.1988 % |
| CI held high, A rising, B falling |  |  |  |  | 0.2135 % | 0.1759 % |
| CI held low, A rising, B rising |  |  |  |  | 1.223 % | 1.26 % |
| CI held high, A rising, B rising |  |  |  |  | 2.075 % | 1.823 % |
| B held low, A rising, CI falling |  |  | 1.41 % | 1.304 % |  |  |
| B held high, A rising, CI falling |  |  | 2.406 % | 2.383 % |  |  |
| B held low, A rising, CI rising |  |  | 2.058 % | 2.076 % |  |  |
| B held high, A rising, CI rising |  |  | 4.163 % | 3.898 % |  |  |
| A held low, B falling, CI falling | 4.055 % | 3.669 % |  |  |  |  |
| A held high, B falling, CI falling | 5.324 % | 4.807 % |  |  |  |  |
| A held low, B falling, CI rising | 4.683 % | 4.221 % |  |  |  |  |
| A held high, B falling, CI rising | 3.616 % | 3.424 % |  |  |  |  |
| A held low, B rising, CI falling | 2.224 % | 1.896 % |  |  |  |  |
| A held high, B rising, CI falling | 4.363 % | 3.848 % |  |  |  |  |
| A held low, B rising, CI rising | 3.629 % | 3.66 % |  |  |  |  |
| A held high, B rising, CI rising | 4.488 % | 4.298 % |  |  |  |  |

The worst state of each input at each corner is given in the following table.

| static input | corner | worst state | deck | excursion | bound |
|---|---|---|---|---|---|
| A | tt | A held high, CI held high, B falling | excursion_tt_101_b | 6.473 % | met |
| A | ss | A held high, CI held high, B falling | excursion_ss_101_b | 6.076 % | met |
| B | tt | B held high, CI held high, A falling | excursion_tt_011_a | 8.77 % | met |
| B | ss | B held high, CI held high, A falling | excursion_ss_011_a | 8.091 % | met |
| CI | tt | B held low, CI held high, A rising | excursion_tt_001_a | 7.349 % | met |
| CI | ss | B held low, CI held high, A rising | excursion_ss_001_a | 6.875 % | met |

The worst state at tt is B held high, CI held high, A falling, 8.77 % of VDD, and at ss it is B held high, CI held high, A falling, 8.091 %. The hand calculation of section 4 gives 13.39 % for B held high, A falling and CI high at tt, against 8.77 % simulated, a ratio of 0.65. The probe fails when this ratio lies outside 0.5 to 2.

Every input stays below the bound in every state at both corners with the internal devices of section 1, so no input is taken through an inverter inside the cell. For comparison, "Design review of the first plan", section R12, gives 16.0 % at tt for the worst state with every device at the kit inverter's widths.

## 4 Hand calculation

The kit figures are taken from the sg13g2_inv_1 tables of the kit's typical Liberty and from the lv model parameters (oxide thickness, junction capacitance per area and per length). Capacitances are computed from the widths of the schematic, and resistances are scaled from the kit inverter by width.

B held high while A falls with CI high. Before the edge H = 0, and A falling turns on the first core's PMOS, which passes B onto H. The transmission gate on A is off while B = 1, so B's driver supplies the whole of H, 2.988 fF of gates and diffusions. With CI = 1 the second core's NMOS joins H to SN, which holds the S inverter's gates, 4.663 fF in all, and half of SN is taken to come from B, the other half from CI through its transmission gate. B therefore delivers 6.384 fC, which over the 50 ps edge would need 127.7 uA. The PMOS that passes it, R_p = 9.959 kOhm scaled from the kit inverter by width, saturates at 0.75 VDD / R_p = 90.37 uA, so the current is 90.37 uA. Through the inv_1 PMOS in its linear region, 1.778 kOhm, B falls by 13.39 % of VDD. This is an upper estimate, because the PMOS reaches its full gate drive only at the end of A's fall, while H is already rising.

## 5 Run

The figures were made by the command `python3 probes/fa_inputs.py`. It writes its decks and logs under build/probes/fa_inputs/. No other corner, temperature, supply or device size was run, the three inputs were never switched together in the excursion decks, and no layout or extracted netlist exists to run.
