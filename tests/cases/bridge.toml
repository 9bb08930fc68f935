# ----------------------------------------------------------------------
# bridge.toml    One input that reaches diffusion over Metal2
# ----------------------------------------------------------------------

name        = "glean_bridge"
description = "Input A carried on Metal2 to a contacted diffusion."

ports = [
    { name = "A", direction = "input", use = "signal" },
]

function         = {}
diffusion_inputs = ["A"]
