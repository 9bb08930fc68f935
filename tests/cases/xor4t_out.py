# ----------------------------------------------------------------------
# xor4t_out.py    Test case: 4T XOR with X on the pass network
# ----------------------------------------------------------------------

from glean.place import Diff, Gate, routed

# ----------------------------------------------------------------------
# Devices, in nanometres, as in tests/cases/xor4t_out.spice
# ----------------------------------------------------------------------
SITES     = 8
START     = 735
P_WIDTH   = 450
N_WIDTH   = 300

# The P row breaks twice, so that X's contacts lie in three columns. With
# X in one column between the GDI gate and the transmission gate, which
# fits six sites, the router finds no route at any start, mostly because
# pin X is left with no access point. The devices start a site further
# in, so that pins A and B can run left over it to the Metal2-free span of
# rule T7.
# P row: VDD | B | BN, break, X | A | B, break, X | B | A
# N row: VSS | B | BN | A | X | BN | A
SLOTS = [
    Diff("VDD", "VSS"),
    Gate("B", "B", P_WIDTH, N_WIDTH),
    Diff(("BN", "X"), "BN"),
    Gate("A", "A", P_WIDTH, N_WIDTH),
    Diff(("B", "X"), "X"),
    Gate("B", "BN", P_WIDTH, N_WIDTH),
    Diff("A", "A"),
]


def draw(template):
    return routed(__file__, SITES, SLOTS, START, template)
