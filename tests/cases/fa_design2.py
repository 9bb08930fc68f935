# ----------------------------------------------------------------------
# fa_design2.py    Test case: the published 22-device Design 2 adder
# ----------------------------------------------------------------------

from glean import subgates
from glean.place import routed
from glean.route.nets import Settings

# ----------------------------------------------------------------------
# Devices, in nanometres, as in tests/cases/fa_design2.spice (22 devices)
# ----------------------------------------------------------------------
# Every device is 0.45 um (P) or 0.30 um (N) wide and 0.13 um long.
SITES = 29
START = 330
CORE  = (450, 300)

# as many Metal2 cuts and sorted assignments as the order search allowed
SETTINGS = Settings(cuts=6, sample=400)

# the best order of reports/probe_fa_order_fa_design2.md, left to right, with a
# spacer on either side of inv_hn, whose stretches free of Metal2 branches give
# pins S and CI the span of rule T7
ORDER = ("mux flipped, inv_cin flipped, xor_s flipped, spacer (variant 1), inv_hn, "
         "spacer (variant 1), f2_or flipped (variant 1), f1_and (variant 1), inv_bn flipped, "
         "xor_h")


def draw(template):
    slots = subgates.slots("fa_design2", ORDER, template, START, CORE)
    return routed(__file__, SITES, slots, START, template, SETTINGS)
