# ----------------------------------------------------------------------
# glean_xor2_1.py    XOR2 from a 4T XNOR core and output inverter
# ----------------------------------------------------------------------

from glean.place import Diff, Gate, routed

# ----------------------------------------------------------------------
# Devices, in nanometres, as in cells/glean_xor2_1.spice
# ----------------------------------------------------------------------
SITES     = 8
START     = 330
CORE_P    = 450
CORE_N    = 300
OUT_P     = 1120
OUT_N     = 740
XN_PAD    = 260

# P row: X | XN | VDD | B | BN | A | XN | BN | A
# N row: X | XN | VSS | B | BN, break, B | A | XN | B | A
#
# The XN column is padded so that its branch takes the Metal2 track past
# the transmission gate. On the track before it, XN's Metal2 and BN's
# would leave pin B too short a span for the detailed router's Via1.
SLOTS = [
    Diff("X", "X", count_p=2, count_n=2),
    Gate("XN", "XN", OUT_P, OUT_N),
    Diff("VDD", "VSS"),
    Gate("B", "B", CORE_P, CORE_N),
    Diff("BN", ("BN", "B")),
    Gate("A", "A", CORE_P, CORE_N),
    Diff("XN", "XN", pad=XN_PAD),
    Gate("BN", "B", CORE_P, CORE_N),
    Diff("A", "A"),
]


def draw(template):
    return routed(__file__, SITES, SLOTS, START, template)
