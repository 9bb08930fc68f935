# ----------------------------------------------------------------------
# fill_vdd_input.toml    Filler described with VDD as an input
# ----------------------------------------------------------------------

name        = "glean_fill_1"
description = "One-site filler whose VDD is described as an input."

ports = [
    { name = "VDD", direction = "input", use = "power"  },
    { name = "VSS", direction = "inout", use = "ground" },
]

function         = {}
diffusion_inputs = []
