# ----------------------------------------------------------------------
# fa_design2.toml    Function and ports of the 22-device Design 2 adder
# ----------------------------------------------------------------------

name        = "fa_design2"
description = "Published 22-device Design 2 full adder with S and CO on pass networks."

ports = [
    { name = "A",   direction = "input",  use = "signal" },
    { name = "B",   direction = "input",  use = "signal" },
    { name = "CI",  direction = "input",  use = "signal" },
    { name = "S",   direction = "output", use = "signal" },
    { name = "CO",  direction = "output", use = "signal" },
    { name = "VDD", direction = "inout",  use = "power"  },
    { name = "VSS", direction = "inout",  use = "ground" },
]

# A feeds a transmission gate, F1 and F2, B the first XOR's PMOS diffusion and CI a transmission gate
diffusion_inputs = ["A", "B", "CI"]

[function]
S  = "A ^ B ^ CI"
CO = "(A & B) | (CI & (A ^ B))"
