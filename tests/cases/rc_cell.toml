# ----------------------------------------------------------------------
# rc_cell.toml    Ports and function of the ideal-switch inverter
# ----------------------------------------------------------------------

name        = "rc_cell"
description = "Inverter of two ideal switches, 2 kohm up and 5 kohm down, with 5 fF on A and 2 fF on X."

ports = [
    { name = "A",   direction = "input",  use = "signal" },
    { name = "X",   direction = "output", use = "signal" },
    { name = "VDD", direction = "inout",  use = "power"  },
    { name = "VSS", direction = "inout",  use = "ground" },
]

diffusion_inputs = []

[function]
X = "!A"
