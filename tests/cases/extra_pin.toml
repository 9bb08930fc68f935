# ----------------------------------------------------------------------
# extra_pin.toml    Filler described with an input A it lacks
# ----------------------------------------------------------------------

name        = "glean_fill_1"
description = "One-site filler that claims an input A."

ports = [
    { name = "A",   direction = "input", use = "signal" },
    { name = "VDD", direction = "inout", use = "power"  },
    { name = "VSS", direction = "inout", use = "ground" },
]

function         = {}
diffusion_inputs = []
