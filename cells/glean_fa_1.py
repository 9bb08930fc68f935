# ----------------------------------------------------------------------
# glean_fa_1.py    Design 2 full adder with output inverters, placed and routed
# ----------------------------------------------------------------------

from glean import subgates
from glean.place import routed
from glean.route.nets import Settings

# ----------------------------------------------------------------------
# Devices, in nanometres, as in cells/glean_fa_1.spice (28 devices)
# ----------------------------------------------------------------------
# Core devices are 0.45 um (P) and 0.30 um (N) wide, and the S and CO
# inverters 1.12 um and 0.74 um, as the inputs probe (reports/probe_fa_inputs.md)
# simulated them. Every gate is 0.13 um long.
SITES = 32
START = 330
CORE  = (450, 300)
OUT   = (1120, 740)

# Metal2 cuts that the router may lay over a channel past capacity, and the track
# assignments it sorts by crossing stubs, as in the order search
SETTINGS = Settings(cuts=6, sample=400)

# the best order of reports/probe_fa_order_glean_fa_1.md, left to right, with a
# spacer before out_co and before inv_cin; their stretches free of Metal2
# branches give pins B, CI, S and CO the span of rule T7
ORDER = ("core_h, inv_bn flipped, f1_nor flipped (variant 1), f2_nand (variant 1), "
         "spacer (variant 1), out_co, mux flipped, spacer (variant 1), inv_cin, "
         "out_s flipped, core_s, inv_hn flipped")


def draw(template):
    slots = subgates.slots("glean_fa_1", ORDER, template, START, CORE, OUT)
    return routed(__file__, SITES, slots, START, template, SETTINGS)
