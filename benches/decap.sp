* GLEAN decap and fill bench
* ----------------------------------------------------------------------
* decap.sp    Rail capacitance and leakage of decap and fill cells
* ----------------------------------------------------------------------

.param vdd = 1.20

* ----------------------------------------------------------------------
* Cells, each on its own supply
* ----------------------------------------------------------------------
vgd4  vgd4  0  dc {vdd}  ac 1
vgf1  vgf1  0  dc {vdd}  ac 1
vkd4  vkd4  0  dc {vdd}  ac 1
vkf1  vkf1  0  dc {vdd}  ac 1

xgd4  vgd4  0  glean_decap_4
xgf1  vgf1  0  glean_fill_1
xkd4  vkd4  0  sg13g2_decap_4
xkf1  vkf1  0  sg13g2_fill_1

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
.control

* The cell netlists hold no NWell diode, so the leakage is that of the devices alone.
op
let glean_decap_4_leak_pW = v(vgd4) * (0 - i(vgd4)) * 1e12
let glean_fill_1_leak_pW  = v(vgf1) * (0 - i(vgf1)) * 1e12
let kit_decap_4_leak_pW   = v(vkd4) * (0 - i(vkd4)) * 1e12
let kit_fill_1_leak_pW    = v(vkf1) * (0 - i(vkf1)) * 1e12
let decap_leak_ratio      = glean_decap_4_leak_pW / kit_decap_4_leak_pW
print glean_decap_4_leak_pW kit_decap_4_leak_pW decap_leak_ratio
print glean_fill_1_leak_pW kit_fill_1_leak_pW

* Capacitance is taken small-signal at 1 MHz, where the channel that holds each GLEAN
* gate changes it by under 0.1 % and the imaginary current leaves the leakage out.
ac lin 1 1e6 1e6
let glean_decap_4_cap_fF = imag(0 - i(vgd4)) / (2 * pi * real(frequency)) * 1e15
let glean_fill_1_cap_fF  = imag(0 - i(vgf1)) / (2 * pi * real(frequency)) * 1e15
let kit_decap_4_cap_fF   = imag(0 - i(vkd4)) / (2 * pi * real(frequency)) * 1e15
let kit_fill_1_cap_fF    = imag(0 - i(vkf1)) / (2 * pi * real(frequency)) * 1e15
let decap_cap_ratio      = glean_decap_4_cap_fF / kit_decap_4_cap_fF

* per um of width, 0.48 um a site
let glean_decap_4_cap_fF_per_um = glean_decap_4_cap_fF / (4 * 0.48)
let kit_decap_4_cap_fF_per_um   = kit_decap_4_cap_fF   / (4 * 0.48)
let glean_fill_1_cap_fF_per_um  = glean_fill_1_cap_fF  / 0.48
let kit_fill_1_cap_fF_per_um    = kit_fill_1_cap_fF    / 0.48

print glean_decap_4_cap_fF kit_decap_4_cap_fF decap_cap_ratio
print glean_fill_1_cap_fF kit_fill_1_cap_fF
print glean_decap_4_cap_fF_per_um kit_decap_4_cap_fF_per_um
print glean_fill_1_cap_fF_per_um kit_fill_1_cap_fF_per_um
.endc

.end
