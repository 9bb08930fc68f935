#!/usr/bin/env python3
# ----------------------------------------------------------------------
# fa_design2.py    Test case: the published 22-device Design 2 adder
# ----------------------------------------------------------------------

import sys

from glean.cell import build
from glean.place import Diff, Gate, RowCell

# ----------------------------------------------------------------------
# Devices, in nanometres, as in tests/cases/fa_design2.spice (22 devices)
# ----------------------------------------------------------------------
# Every device is 0.45 um (P) or 0.30 um (N) wide and 0.13 um long.
SITES  = 22
START  = 330

# Metal2 cuts that the router may lay over a channel past capacity, and the track
# assignments it sorts by crossing stubs, as in the order search
CUTS   = 6
SAMPLE = 400

# the slots of the best order in reports/probe_fa_order_fa_design2.md, as that
# report lists them, with the diffusion pads that bring every contact within a
# branch's reach of a Metal2 track. The order, left to right:
#   spacer flipped (variant 1), mux flipped, inv_cin flipped, xor_s flipped, inv_hn,
#   f2_or flipped (variant 1), f1_and (variant 1), inv_bn flipped, xor_h
SLOTS = [
    Diff('CO', 'CO'),
    Gate('CIN', 'CIN', 450, 300),
    Diff(('OR', 'VDD'), ('AND', 'VSS')),
    Gate('CI', 'CI', 450, 300),
    Diff(('CIN', 'CI'), ('CIN', 'CI')),
    Gate('H', 'HN', 450, 300),
    Diff('S', 'S', pad=370),
    Gate('CI', 'CI', 450, 300),
    Diff(('H', 'HN'), 'HN', pad=240),
    Gate('H', 'H', 450, 300),
    Diff('VDD', 'VSS'),
    Gate('HN', None, 450, None),
    Diff('OR', 'OR'),
    Gate('BN', 'BN', 450, 300),
    Diff(('VDD', 'A'), ('A', 'VSS')),
    Gate('BN', 'BN', 450, 300),
    Diff('AND', 'AND'),
    Gate(None, 'H', None, 300),
    Diff('VDD', 'VSS'),
    Gate('B', 'B', 450, 300),
    Diff(('BN', 'B'), 'BN', pad=20),
    Gate('A', 'A', 450, 300),
    Diff('H', 'H', pad=370),
    Gate('B', 'BN', 450, 300),
    Diff('A', 'A'),
]


def draw(template=None):
    cell = RowCell("fa_design2", SITES, SLOTS, START, ["A", "B", "CI", "S", "CO"], template,
                   bridges=CUTS, sample=SAMPLE)
    cell.build()
    print(cell.report())
    return cell.cell


if __name__ == "__main__":
    sys.exit(build(draw(), sys.argv))
