# ----------------------------------------------------------------------
# verilog_tie.toml    Tie cell of the Verilog writer's library
# ----------------------------------------------------------------------

name        = "verilog_tie"
description = "Tie cell with H held at VDD and L at VSS."

ports = [
    { name = "H",   direction = "output", use = "signal" },
    { name = "L",   direction = "output", use = "signal" },
    { name = "VDD", direction = "inout",  use = "power"  },
    { name = "VSS", direction = "inout",  use = "ground" },
]

diffusion_inputs = []

[function]
H = "1"
L = "0"
