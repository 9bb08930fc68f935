* glean_bridge: one input A, carried on Metal2 to a contacted diffusion
.subckt glean_bridge A
*.PININFO A:I
.ends glean_bridge
