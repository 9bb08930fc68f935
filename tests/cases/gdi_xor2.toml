# ----------------------------------------------------------------------
# gdi_xor2.toml    Function and ports of the plain 2T GDI XOR
# ----------------------------------------------------------------------

name        = "gdi_xor2"
description = "Plain 2T GDI XOR with its B_N inverter and X on the pass network."

ports = [
    { name = "A",   direction = "input",  use = "signal" },
    { name = "B",   direction = "input",  use = "signal" },
    { name = "X",   direction = "output", use = "signal" },
    { name = "VDD", direction = "inout",  use = "power"  },
    { name = "VSS", direction = "inout",  use = "ground" },
]

# A drives gates only, and B the GDI cell's PMOS diffusion
diffusion_inputs = ["B"]

[function]
X = "A ^ B"
