# ----------------------------------------------------------------------
# gdi_xor2.py    Test case: plain 2T GDI XOR layout
# ----------------------------------------------------------------------

from glean.place import Diff, Gate, routed

# ----------------------------------------------------------------------
# Devices, in nanometres, as in tests/cases/gdi_xor2.spice
# ----------------------------------------------------------------------
SITES     = 6
START     = 285
P_WIDTH   = 450
N_WIDTH   = 300

# The GDI PMOS has X beside the break and B at the cell's end. With B
# beside the break and X in one column at the end, the router finds no
# route at any start in five sites. The sixth site gives pin A the
# Metal2-free span of rule T7.
# P row: VDD | B | BN, break, X | A | B
# N row: VSS | B | BN | A | X
SLOTS = [
    Diff("VDD", "VSS"),
    Gate("B", "B", P_WIDTH, N_WIDTH),
    Diff(("BN", "X"), "BN"),
    Gate("A", "A", P_WIDTH, N_WIDTH),
    Diff("B", "X"),
]


def draw(template):
    return routed(__file__, SITES, SLOTS, START, template)
