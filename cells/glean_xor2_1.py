# ----------------------------------------------------------------------
# glean_xor2_1.py    XOR2 from a 4T XNOR core and output inverter
# ----------------------------------------------------------------------

from glean.place import Diff, Gate, routed

# ----------------------------------------------------------------------
# Devices, in nanometres, as in cells/glean_xor2_1.spice
# ----------------------------------------------------------------------
SITES     = 7
START     = 330
CORE_P    = 450
CORE_N    = 300
OUT_P     = 1120
OUT_N     = 740

# P row: X | XN | VDD | B | BN | A | XN | BN | A
# N row: X | XN | VSS | B | BN, break, B | A | XN | B | A
SLOTS = [
    Diff("X", "X", count_p=2, count_n=2),
    Gate("XN", "XN", OUT_P, OUT_N),
    Diff("VDD", "VSS"),
    Gate("B", "B", CORE_P, CORE_N),
    Diff("BN", ("BN", "B")),
    Gate("A", "A", CORE_P, CORE_N),
    Diff("XN", "XN"),
    Gate("BN", "B", CORE_P, CORE_N),
    Diff("A", "A"),
]


def draw(template):
    return routed(__file__, SITES, SLOTS, START, template)
