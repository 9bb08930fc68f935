# ----------------------------------------------------------------------
# verilog_fill.toml    Filler of the Verilog writer's library
# ----------------------------------------------------------------------

name        = "verilog_fill"
description = "One-site filler with the rails and no signal pin."

ports = [
    { name = "VDD", direction = "inout", use = "power"  },
    { name = "VSS", direction = "inout", use = "ground" },
]

function         = {}
diffusion_inputs = []
