# ----------------------------------------------------------------------
# bridge_unlisted.toml    One input whose diffusion is not listed
# ----------------------------------------------------------------------

name        = "glean_bridge"
description = "Input A carried on Metal2 to a contacted diffusion, not listed as a diffusion input."

ports = [
    { name = "A", direction = "input", use = "signal" },
]

function         = {}
diffusion_inputs = []
