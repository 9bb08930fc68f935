#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gdi_xor2.py    Test case: plain 2T GDI XOR layout
# ----------------------------------------------------------------------

import sys

from glean.cell import build
from glean.place import Diff, Gate, RowCell

# ----------------------------------------------------------------------
# Devices, in nanometres, as in tests/cases/gdi_xor2.spice
# ----------------------------------------------------------------------
SITES     = 5
START     = 285
P_WIDTH   = 450
N_WIDTH   = 300

# The GDI PMOS has X beside the break and B at the cell's end. With B
# beside the break and X in one column at the end, the router finds no
# route at any start in five sites.
# P row: VDD | B | BN, break, X | A | B
# N row: VSS | B | BN | A | X
SLOTS = [
    Diff("VDD", "VSS"),
    Gate("B", "B", P_WIDTH, N_WIDTH),
    Diff(("BN", "X"), "BN"),
    Gate("A", "A", P_WIDTH, N_WIDTH),
    Diff("B", "X"),
]


def draw(template=None):
    cell = RowCell("gdi_xor2", SITES, SLOTS, START, ["A", "B", "X"], template)
    cell.build()
    print(cell.report())
    return cell.cell


if __name__ == "__main__":
    sys.exit(build(draw(), sys.argv))
