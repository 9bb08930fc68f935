# ----------------------------------------------------------------------
# verilog_xor2.toml    Two-input XOR of the Verilog writer's library
# ----------------------------------------------------------------------

name        = "verilog_xor2"
description = "Two-input XOR whose Liberty function is written as a sum of products."

ports = [
    { name = "A",   direction = "input",  use = "signal" },
    { name = "B",   direction = "input",  use = "signal" },
    { name = "X",   direction = "output", use = "signal" },
    { name = "VDD", direction = "inout",  use = "power"  },
    { name = "VSS", direction = "inout",  use = "ground" },
]

diffusion_inputs = ["A", "B"]

[function]
X = "A ^ B"
