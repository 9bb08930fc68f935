# Probe of the 4T XOR diffusion inputs

## 1 Schematics and conditions

The probe simulates two schematics of the 4T full-swing XOR, with no layout. Both have a GDI cell with gate A and diffusion inputs B and B_N, a transmission gate that joins A to the core node, and one inverter that makes B_N from B. PMOS bulks go to the cell's VDD and NMOS bulks to VSS.

The unbuffered form is the probe's own 6-device subcircuit. Its core node is the output X, the transmission gate is on while B = 0, and every device is sg13_lv_nmos w=0.74u l=0.13u or sg13_lv_pmos w=1.12u l=0.13u. The glean_xor2_1 form is the cell's schematic, included from the cells folder. Its core is wired as XNOR onto the internal node XN, the transmission gate is on while B = 1, and an output inverter drives X. Its devices are given in the following table.

| device | drain | gate | source | model | w (um) | l (um) |
|---|---|---|---|---|---|---|
| XP_BN | BN | B | VDD | sg13_lv_pmos | 0.450 | 0.130 |
| XN_BN | BN | B | VSS | sg13_lv_nmos | 0.300 | 0.130 |
| XP_GDI | XN | A | BN | sg13_lv_pmos | 0.450 | 0.130 |
| XN_GDI | XN | A | B | sg13_lv_nmos | 0.300 | 0.130 |
| XP_TG | XN | BN | A | sg13_lv_pmos | 0.450 | 0.130 |
| XN_TG | XN | B | A | sg13_lv_nmos | 0.300 | 0.130 |
| XP_OUT | X | XN | VDD | sg13_lv_pmos | 1.120 | 0.130 |
| XN_OUT | X | XN | VSS | sg13_lv_nmos | 0.740 | 0.130 |

Every run is one single-threaded ngspice transient with a time step of at most 10 ps. Cases 1 to 3 run at the tt corner, 1.20 V and 25 C. The static-input excursion and the charge against load run at both corners of the following table, which are the model sections of the kit's cornerMOSlv.lib.

| corner | model section | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C |
| ss | mos_ss | 1.08 V | 125 C |

Pin A and the cell's VDD are measured through 0 V sources in series. Charges are integrated for 20 ns from the edge, and X must settle within 1 % of VDD by then.

The decks of cases 1 to 3 are listed in the following table. Each exists once for each form, with the form's name in front (for example glean_xor2_1_disturb_heavy).

| deck | stimulus | load on X |
|---|---|---|
| driven_tt_b0_light | B = 0, A from sg13g2_inv_1 whose input falls in 50 ps | 1 fF |
| driven_tt_b0_heavy | as driven_tt_b0_light | 300 fF |
| ramp_heavy | B = 0, A from an ideal ramp of 52.79 ps for the unbuffered form and 28.64 ps for glean_xor2_1 (0 to 100 %), so its 20 to 80 % slew equals the driver's slew in the form's driven_tt_b0_light | 300 fF |
| disturb_heavy | A held low by sg13g2_inv_1, B falling from 1 to 0 in 50 ps | 300 fF |
| disturb_inverters | as disturb_heavy | four sg13g2_inv_1 inputs |

The excursion decks hold one input at 0 or 1 through sg13g2_inv_1 with a static input and drive the other input through sg13g2_inv_1 whose input ramps in 50 ps, so that it rises at 1 ns and falls at 21 ns. X carries 300 fF and must settle within 1 % of VDD at the end of each 20 ns window. The figure is the largest distance of the static input from its rail in the window, in percent of VDD. Each deck is named by form, corner, static input and level (for example glean_xor2_1_excursion_ss_a1).

The charge decks of glean_xor2_1 are driven decks at each corner with B held at 0 or 1 by an ideal source (for example glean_xor2_1_driven_ss_b1_heavy).

## 2 Cases 1 to 3

The simulated figures and their hand calculations are given in the following table. The ratio is simulated over hand, and the probe fails when a ratio lies outside 0.5 to 2, except for a figure whose hand calculation is a bound.

| form | case | figure | deck | simulated | hand | ratio |
|---|---|---|---|---|---|---|
| unbuffered | 1 | pin_a_charge_over_swing_1fF | unbuffered_driven_tt_b0_light | 6.566 fF | 7.2 fF | 0.91 |
| unbuffered | 1 | pin_a_charge_over_swing_300fF | unbuffered_driven_tt_b0_heavy | 301.3 fF | 306.2 fF | 0.98 |
| unbuffered | 1 | driver_slew_light | unbuffered_driven_tt_b0_light | 31.68 ps | 39.2 ps | 0.81 |
| unbuffered | 1 | driver_delay_light | unbuffered_driven_tt_b0_light | 36.35 ps | 42.13 ps | 0.86 |
| unbuffered | 1 | delay_a_x_driven_300fF | unbuffered_driven_tt_b0_heavy | 1124 ps | 1221 ps | 0.92 |
| unbuffered | 1 | delay_a_x_ramp_300fF | unbuffered_ramp_heavy | 565.9 ps | 375.5 ps | 1.51 |
| unbuffered | 1 | delay_in_x_driven_300fF | unbuffered_driven_tt_b0_heavy | 1305 ps | 1221 ps | 1.07 |
| unbuffered | 1 | delay_in_x_sta_estimate | unbuffered_driven_tt_b0_light and unbuffered_ramp_heavy | 602.2 ps | 417.6 ps | 1.44 |
| unbuffered | 2 | peak_a_300fF | unbuffered_disturb_heavy | 32.82 % | 26.63 % | 1.23 |
| unbuffered | 2 | peak_a_4_inv_1 | unbuffered_disturb_inverters | 13.59 % | 18.36 % | 0.74 |
| unbuffered | 3 | cell_vdd_charge | unbuffered_driven_tt_b0_heavy | 1.758 fC | 4.58 fC | bound |
| unbuffered | 3 | pin_a_charge | unbuffered_driven_tt_b0_heavy | 361.5 fC | 367.4 fC | 0.98 |
| unbuffered | 3 | load_cv2 | unbuffered_driven_tt_b0_heavy | 432 fJ | 432 fJ | 1.00 |
| unbuffered | 3 | vdd_charge_times_vdd_minus_load_cv2 | unbuffered_driven_tt_b0_heavy | -429.9 fJ | -432 fJ | 1.00 |
| glean_xor2_1 | 1 | pin_a_charge_over_swing_1fF | glean_xor2_1_driven_tt_b0_light | 2.073 fF | 1.941 fF | 1.07 |
| glean_xor2_1 | 1 | pin_a_charge_over_swing_300fF | glean_xor2_1_driven_tt_b0_heavy | 2.072 fF | 1.941 fF | 1.07 |
| glean_xor2_1 | 1 | driver_slew_light | glean_xor2_1_driven_tt_b0_light | 17.19 ps | 18.74 ps | 0.92 |
| glean_xor2_1 | 1 | driver_delay_light | glean_xor2_1_driven_tt_b0_light | 25.81 ps | 26.22 ps | 0.98 |
| glean_xor2_1 | 1 | delay_a_x_driven_300fF | glean_xor2_1_driven_tt_b0_heavy | 894.4 ps | 855.7 ps | 1.05 |
| glean_xor2_1 | 1 | delay_a_x_ramp_300fF | glean_xor2_1_ramp_heavy | 891 ps | 855.7 ps | 1.04 |
| glean_xor2_1 | 1 | delay_in_x_driven_300fF | glean_xor2_1_driven_tt_b0_heavy | 920.3 ps | 881.9 ps | 1.04 |
| glean_xor2_1 | 1 | delay_in_x_sta_estimate | glean_xor2_1_driven_tt_b0_light and glean_xor2_1_ramp_heavy | 916.8 ps | 881.9 ps | 1.04 |
| glean_xor2_1 | 2 | peak_a_300fF | glean_xor2_1_disturb_heavy | 1.916 % | 1.486 % | 1.29 |
| glean_xor2_1 | 2 | peak_a_4_inv_1 | glean_xor2_1_disturb_inverters | 1.919 % | 1.486 % | 1.29 |
| glean_xor2_1 | 3 | cell_vdd_charge | glean_xor2_1_driven_tt_b0_heavy | 363.9 fC | 363.9 fC | 1.00 |
| glean_xor2_1 | 3 | pin_a_charge | glean_xor2_1_driven_tt_b0_heavy | 2.487 fC | 2.329 fC | 1.07 |
| glean_xor2_1 | 3 | load_cv2 | glean_xor2_1_driven_tt_b0_heavy | 432 fJ | 432 fJ | 1.00 |
| glean_xor2_1 | 3 | vdd_charge_times_vdd_minus_load_cv2 | glean_xor2_1_driven_tt_b0_heavy | 4.681 fJ | 4.632 fJ | 1.01 |

The STA estimate is the driver's delay into the light pin load plus the ideal-ramp A to X delay.

## 3 Static-input excursion

The largest excursion of the static input, in percent of VDD, is given for every state in the following table. The bound is 10 % of VDD at both corners (GLEAN architecture, section 10).

| state | unbuffered tt | unbuffered ss | glean_xor2_1 tt | glean_xor2_1 ss |
|---|---|---|---|---|
| A held low, B rising | 1.998 % | 1.886 % | 5.141 % | 4.866 % |
| A held low, B falling | 27.07 % | 26.31 % | 2.625 % | 2.822 % |
| A held high, B rising | 3.931 % | 3.881 % | 7.892 % | 7.282 % |
| A held high, B falling | 45.19 % | 40.6 % | 4.109 % | 3.965 % |
| B held low, A rising | 1.124 % | 1.324 % | 6.748 % | 6.228 % |
| B held low, A falling | 4.077 % | 3.382 % | 2.77 % | 2.881 % |
| B held high, A rising | 4.665 % | 4.363 % | 3.072 % | 2.95 % |
| B held high, A falling | 18.93 % | 17.72 % | 3.603 % | 3.224 % |

The worst state of each form at each corner is given in the following table.

| form | corner | worst state | deck | excursion | bound |
|---|---|---|---|---|---|
| unbuffered | tt | A held high, B falling | unbuffered_excursion_tt_a1 | 45.19 % | missed |
| unbuffered | ss | A held high, B falling | unbuffered_excursion_ss_a1 | 40.6 % | missed |
| glean_xor2_1 | tt | A held high, B rising | glean_xor2_1_excursion_tt_a1 | 7.892 % | met |
| glean_xor2_1 | ss | A held high, B rising | glean_xor2_1_excursion_ss_a1 | 7.282 % | met |

The hand calculation for glean_xor2_1 with A held high and B rising at tt gives 8.293 % against 7.892 % simulated, a ratio of 0.95 (section 5, item 5). The probe fails when this ratio lies outside 0.5 to 2.

## 4 Pin A charge against load

The charge that pin A of glean_xor2_1 draws over its swing is given in the following table for both B levels, with 1 fF and with 300 fF on X. The ratio is the larger over the smaller and is bounded at 1.10.

| corner | B | 1 fF | 300 fF | ratio |
|---|---|---|---|---|
| tt | 0 | 2.073 fF | 2.072 fF | 1.000 |
| tt | 1 | 5.973 fF | 5.97 fF | 1.001 |
| ss | 0 | 2.049 fF | 2.048 fF | 1.000 |
| ss | 1 | 5.831 fF | 5.828 fF | 1.001 |

The largest ratio is 1.001, at tt with B = 1. The tt value with B = 0 is compared with its hand calculation in section 2.

## 5 Hand calculations

The kit figures below are constants of the probe, taken from the sg13g2_inv_1 tables of the kit's typical Liberty and from the lv model parameters (oxide thickness, junction capacitance per area and per length). Device capacitances and resistances are computed from the widths of each schematic, with resistances scaled from the kit inverter by width. Every hand calculation is for tt.

The unbuffered form:

1. Pin capacitance at 1 fF. The GDI gates on A give 4.034 fF (oxide capacitance times drawn area). Three diffusion pairs (the transmission gate on A, the GDI cell and the transmission gate on X) give 2.166 fF at zero bias. With the 1 fF load this is 7.2 fF.
2. Pin capacitance at 300 fF. The whole load charges through A, so the 300 fF adds to the 6.2 fF of the cell's own nodes, 306.2 fF or 367.4 fC at 1.20 V.
3. Driver slew and delay at light load. The driver's input ramp of 50 ps has a 20 to 80 % slew of 30 ps. The sg13g2_inv_1 rise tables of the kit's typical Liberty, read there and at 7.2 fF, give 39.2 ps and 42.13 ps.
4. Resistances. The Liberty delay slopes of sg13g2_inv_1 between 0.18 and 0.30 pF, divided by 0.69, give R_p = 4.001 kOhm and R_n = 3.197 kOhm for devices of the kit inverter's sizes, which this form uses throughout. The transmission gate is taken as R_n and R_p in parallel, 1.777 kOhm.
5. Delays at 300 fF. The ideal ramp gives 0.69 x 1.777 kOhm x 306.2 fF = 375.5 ps. With the driver, R_p is in series, which gives 1221 ps. This one figure checks both the driver input to X and the A to X delay, because A passes 50 % while X is still low. The STA estimate is 42.13 ps plus 375.5 ps.
6. Peak on A at 300 fF. X stays near 1.20 V, so the transmission gate PMOS is saturated and gives 0.75 VDD / R_p = 224.9 uA. The inv_1 NMOS sinks this current in its linear region with (VDD - 0.4 V) / (2 x 281.5 uA) = 1.421 kOhm, so A rises to 26.63 % of VDD.
7. Peak on A at four inv_1 inputs. X holds 4 x 2.87 fF (the Liberty pin capacitance) plus two diffusion pairs. Half its charge, 7.754 fC, leaves through the transmission gate during the 50 ps edge, and the other half through the GDI PMOS to B. That current through 1.421 kOhm gives 18.36 % of VDD.
8. Cell VDD charge. The GDI NMOS barely conducts, because the transmission gate holds A within a threshold of X. What remains is coupling to the NWell, bounded by the GDI PMOS gate and three PMOS diffusions times VDD, 4.58 fC. This is a bound and not an estimate.
9. Energy. C V^2 is 300 fF x (1.20 V)^2 = 432 fJ. With the cell's VDD charge near zero, the plan's figure is about -432 fJ.

The glean_xor2_1 form:

1. Pin capacitance. With B = 0 the transmission gate is off, so A drives the GDI gates, 1.626 fF, and the transmission gate's two diffusions on A, 0.3144 fF. The load sits behind the output inverter, so both loads give 1.941 fF.
2. Driver slew and delay at light load. The same sg13g2_inv_1 tables, read at 30 ps and 1.941 fF, give 18.74 ps and 26.22 ps.
3. Delays at 300 fF. XN falls to B through the GDI NMOS, whose resistance scales from the kit's R_n to 7.886 kOhm. XN holds the output inverter's gates and its own diffusions, 4.663 fF, so the core takes 0.69 R C = 25.37 ps. The output inverter's PMOS, R_p = 4.001 kOhm, charges 300.7 fF in 830.3 ps. The A to X delay is their sum, 855.7 ps, for the ideal ramp and the driver alike. The driver input to X delay and the STA estimate both add the driver's delay, 881.9 ps.
4. Peak on A with B falling. The transmission gate's NMOS turns off as B falls, and its PMOS stays off because B_N rises ahead of XN. What reaches A is coupling from B_N and XN as they rise: four gate overlaps (0.7335 fF from the model's overlap length) over the whole swing, and the GDI PMOS channel, which forms once B_N passes a threshold, over VDD less 0.4 V. This is 1.7 fC, delivered during the 10 to 90 % rise of B_N, 2.2 x 9.959 kOhm x (1.522 fF + 4.663 fF) = 135.5 ps. The inv_1 NMOS holding A sinks it through 1.421 kOhm, which gives 1.486 % of VDD. The load on X does not enter, so the same figure serves both decks.
5. Excursion of A held high while B rises. The transmission gate opens the discharged XN onto A. Half of XN's charge comes from A, the other half from B through the GDI NMOS, so A supplies 2.798 fC during the 50 ps edge, at most the gate's saturation current of 204.5 uA. The current of 55.96 uA through the inv_1 PMOS in its linear region, 1.778 kOhm, lowers A by 8.293 % of VDD.
6. Cell VDD charge. The output inverter charges the load from VDD. As XN falls, the output PMOS gate and the PMOS diffusions on XN, which face the NWell, draw charge from VDD as well, and so does the NMOS diffusion on X as X rises. These add 3.217 fF, so VDD gives (300 fF + 3.217 fF) x 1.20 V = 363.9 fC. Pin A delivers only its own 2.329 fC.
7. Energy. C V^2 is 432 fJ. Supply energy less the load's C V^2 leaves 3.217 fF x (1.20 V)^2 = 4.632 fJ. The core's crowbar current while A crosses the middle and the charge that A's rise returns through the GDI PMOS are left out.

## 6 Findings

Case 1 held for the unbuffered form. The driven case is taken as much slower when both delay ratios reach 1.5. With the inv_1 driver the A to X delay at 300 fF is 1.99 times the ideal-ramp delay (1124 ps against 565.9 ps). The driver input to X delay is 2.17 times the sum that STA would form from the light pin capacitance of 6.566 fF.

Case 2 held for the unbuffered form. A held low by inv_1 rises to 32.82 % of VDD with 300 fF on X and to 13.59 % with four inv_1 inputs, against the bound of 10 % of the GLEAN architecture, section 10.

Case 3 held for the unbuffered form. The plan's internal-energy figure is -429.9 fJ, with 361.5 fC through pin A and 1.758 fC from the cell's VDD.

Case 1 did not hold for the glean_xor2_1 form. The driven case is taken as much slower when both delay ratios reach 1.5. With the inv_1 driver the A to X delay at 300 fF is 1.00 times the ideal-ramp delay (894.4 ps against 891 ps). The driver input to X delay is 1.00 times the sum that STA would form from the light pin capacitance of 2.073 fF.

Case 2 did not hold for the glean_xor2_1 form. A held low by inv_1 rises to 1.916 % of VDD with 300 fF on X and to 1.919 % with four inv_1 inputs, against the bound of 10 % of the GLEAN architecture, section 10.

Case 3 did not hold for the glean_xor2_1 form. The plan's internal-energy figure is 4.681 fJ, with 2.487 fC through pin A and 363.9 fC from the cell's VDD.

## 7 Run

The figures were made by the command `python3 probes/xor_diffusion_input.py`. It writes its decks and logs under build/probes/xor_diffusion_input/. No other corner, temperature, supply or device size was run, both inputs were never switched together, and no layout or extracted netlist exists to run.
