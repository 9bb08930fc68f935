# ----------------------------------------------------------------------
# xor4t_out.toml    Function and ports of the 4T XOR on its pass network
# ----------------------------------------------------------------------

name        = "xor4t_out"
description = "4T full-swing XOR with its B_N inverter and X on the pass network."

ports = [
    { name = "A",   direction = "input",  use = "signal" },
    { name = "B",   direction = "input",  use = "signal" },
    { name = "X",   direction = "output", use = "signal" },
    { name = "VDD", direction = "inout",  use = "power"  },
    { name = "VSS", direction = "inout",  use = "ground" },
]

# A feeds the transmission gate and B the GDI cell's PMOS diffusion
diffusion_inputs = ["A", "B"]

[function]
X = "A ^ B"
