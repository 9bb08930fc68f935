# Probe of the 4T XOR diffusion inputs

## 1 Schematic and conditions

The probe simulates the schematic of the planned glean_xor2_1, with no layout. A GDI cell has gate A, PMOS diffusion input B and NMOS diffusion input B_N, and drives X. A transmission gate joins A to X when B = 0 (NMOS gated by B_N, PMOS gated by B). One inverter makes B_N from B. PMOS bulks go to the cell's VDD and NMOS bulks to VSS.

Every device is sg13_lv_nmos w=0.74u l=0.13u or sg13_lv_pmos w=1.12u l=0.13u. These sizes are the probe's assumption, because the cell's widths are not chosen yet.

Every run is one single-threaded ngspice transient at the tt corner, 1.20 V and 25 C, with a time step of at most 10 ps. Pin A and the cell's VDD are measured through 0 V sources in series. Charges are integrated for 20 ns from the edge, and X must settle within 1 % of VDD by then.

The decks are listed in the following table.

| deck | stimulus | load on X |
|---|---|---|
| driven_light | B = 0, A from sg13g2_inv_1 whose input falls in 50 ps | 1 fF |
| driven_heavy | as driven_light | 300 fF |
| ramp_heavy | B = 0, A from an ideal ramp of 52.79 ps (0 to 100 %), so its 20 to 80 % slew equals the driver's slew in driven_light | 300 fF |
| disturb_heavy | A held low by sg13g2_inv_1, B falling from 1 to 0 in 50 ps | 300 fF |
| disturb_inverters | as disturb_heavy | four sg13g2_inv_1 inputs |

## 2 Figures

The simulated figures and their hand calculations are given in the following table. The ratio is simulated over hand, and the probe fails when a ratio lies outside 0.5 to 2, except for the figure whose hand calculation is a bound.

| case | figure | deck | simulated | hand | ratio |
|---|---|---|---|---|---|
| 1 | pin_a_charge_over_swing_1fF | driven_light | 6.566 fF | 7.2 fF | 0.91 |
| 1 | pin_a_charge_over_swing_300fF | driven_heavy | 301.3 fF | 306.2 fF | 0.98 |
| 1 | driver_slew_light | driven_light | 31.68 ps | 39.2 ps | 0.81 |
| 1 | driver_delay_light | driven_light | 36.35 ps | 42.13 ps | 0.86 |
| 1 | delay_a_x_driven_300fF | driven_heavy | 1124 ps | 1221 ps | 0.92 |
| 1 | delay_a_x_ramp_300fF | ramp_heavy | 565.9 ps | 375.5 ps | 1.51 |
| 1 | delay_in_x_driven_300fF | driven_heavy | 1305 ps | 1221 ps | 1.07 |
| 1 | delay_in_x_sta_estimate | driven_light and ramp_heavy | 602.2 ps | 417.6 ps | 1.44 |
| 2 | peak_a_300fF | disturb_heavy | 32.82 % | 26.63 % | 1.23 |
| 2 | peak_a_4_inv_1 | disturb_inverters | 13.59 % | 18.36 % | 0.74 |
| 3 | cell_vdd_charge | driven_heavy | 1.758 fC | 4.58 fC | bound |
| 3 | pin_a_charge | driven_heavy | 361.5 fC | 367.4 fC | 0.98 |
| 3 | load_cv2 | driven_heavy | 432 fJ | 432 fJ | 1.00 |
| 3 | vdd_charge_times_vdd_minus_load_cv2 | driven_heavy | -429.9 fJ | -432 fJ | 1.00 |

The STA estimate is the driver's delay into the light pin load plus the ideal-ramp A to X delay.

## 3 Hand calculations

The kit figures below are constants of the probe, taken from the sg13g2_inv_1 tables of the kit's typical Liberty and from the lv model parameters (oxide thickness, junction capacitance per area and per length).

1. Pin capacitance at 1 fF. The GDI gates on A give 4.034 fF (oxide capacitance times drawn area). Three diffusion pairs (the transmission gate on A, the GDI cell and the transmission gate on X) give 2.166 fF at zero bias. With the 1 fF load this is 7.2 fF.
2. Pin capacitance at 300 fF. The whole load charges through A, so the 300 fF adds to the 6.2 fF of the cell's own nodes, 306.2 fF or 367.4 fC at 1.20 V.
3. Driver slew and delay at light load. The driver's input ramp of 50 ps has a 20 to 80 % slew of 30 ps. The sg13g2_inv_1 rise tables of the kit's typical Liberty, read there and at 7.2 fF, give 39.2 ps and 42.13 ps.
4. Resistances. The Liberty delay slopes of sg13g2_inv_1 between 0.18 and 0.30 pF, divided by 0.69, give R_p = 4.001 kOhm and R_n = 3.197 kOhm for devices of the probe's sizes. The transmission gate is taken as R_n and R_p in parallel, 1.777 kOhm.
5. Delays at 300 fF. The ideal ramp gives 0.69 x 1.777 kOhm x 306.2 fF = 375.5 ps. With the driver, R_p is in series, which gives 1221 ps. This one figure checks both the driver input to X and the A to X delay, because A passes 50 % while X is still low. The STA estimate is 42.13 ps plus 375.5 ps.
6. Peak on A at 300 fF. X stays near 1.20 V, so the transmission gate PMOS is saturated and gives 0.75 VDD / R_p = 224.9 uA. The inv_1 NMOS sinks this current in its linear region with (VDD - 0.4 V) / (2 x 281.5 uA) = 1.421 kOhm, so A rises to 26.63 % of VDD.
7. Peak on A at four inv_1 inputs. X holds 4 x 2.87 fF (the Liberty pin capacitance) plus 1.444 fF of diffusion. Half its charge, 7.754 fC, leaves through the transmission gate during the 50 ps edge, and the other half through the GDI PMOS to B. That current through 1.421 kOhm gives 18.36 % of VDD.
8. Cell VDD charge. The GDI NMOS barely conducts, because the transmission gate holds A within a threshold of X. What remains is coupling to the NWell, bounded by the GDI PMOS gate and three PMOS diffusions times VDD, 4.58 fC. This is a bound and not an estimate.
9. Energy. C V^2 is 300 fF x (1.20 V)^2 = 432 fJ. With the cell's VDD charge near zero, the plan's figure is about -432 fJ.

## 4 Findings

Case 1 held for this schematic. The driven case is taken as much slower when both delay ratios reach 1.5. With the inv_1 driver the A to X delay at 300 fF is 1.99 times the ideal-ramp delay (1124 ps against 565.9 ps). The driver input to X delay is 2.17 times the sum that STA would form from the light pin capacitance of 6.566 fF.

Case 2 held for this schematic. A held low by inv_1 rises to 32.82 % of VDD with 300 fF on X and to 13.59 % with four inv_1 inputs. The yardstick is the swing bound of 10 % in the GLEAN architecture, section 10.

Case 3 held for this schematic. The plan's internal-energy figure is -429.9 fJ, which is negative because the load's charge arrives through pin A (361.5 fC) and not from the cell's VDD (1.758 fC).

## 5 Run

The figures were made by the command `python3 probes/xor_diffusion_input.py`. It writes its decks and logs under build/probes/xor_diffusion_input/. No other corner, temperature, supply or device size was run, and no layout or extracted netlist exists to run.
