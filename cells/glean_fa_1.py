#!/usr/bin/env python3
# ----------------------------------------------------------------------
# glean_fa_1.py    Design 2 full adder with output inverters, placed and routed
# ----------------------------------------------------------------------

import argparse
import sys

from glean.cell import build
from glean.place import Diff, Gate, RowCell
from glean.router import RouterError

# ----------------------------------------------------------------------
# Devices, in nanometres, as in cells/glean_fa_1.spice (28 devices)
# ----------------------------------------------------------------------
# Core devices are 0.45 um (P) and 0.30 um (N) wide, and the S and CO
# inverters 1.12 um and 0.74 um, as the inputs probe (reports/probe_fa_inputs.md)
# simulated them. Every gate is 0.13 um long.
SITES  = 28
START  = 330

# Metal2 cuts that the router may lay over a channel past capacity, and the track
# assignments it sorts by crossing stubs, as in the order search
CUTS   = 6
SAMPLE = 400

# the slots of the best order in reports/probe_fa_order_glean_fa_1.md, as that
# report lists them: H core, B_N inverter, F1, F2, CO inverter, carry mux, CI_N
# inverter, S inverter, S_N core and H_N inverter, with the diffusion pads that
# bring every contact within a branch's reach of a Metal2 track
SLOTS = [
    Diff('B', 'BN'),
    Gate('A', 'A', 450, 300),
    Diff('H', 'H'),
    Gate('B', 'BN', 450, 300),
    Diff(('A', 'VDD'), ('A', 'VSS')),
    Gate('B', 'B', 450, 300),
    Diff('BN', ('BN', 'VSS'), pad=190),
    Gate(None, 'B', None, 300),
    Diff('NOR', 'NOR'),
    Gate('A', 'A', 450, 300),
    Diff(('BN', 'VDD'), ('VSS', 'BN')),
    Gate('A', 'A', 450, 300),
    Diff('NAND', 'NAND'),
    Gate('B', None, 450, None),
    Diff(('VDD', 'CO'), 'CO'),
    Gate('CON', 'CON', 1120, 740),
    Diff(('VDD', 'NAND'), ('VSS', 'NOR'), pad=80),
    Gate('CI', 'CI', 450, 300),
    Diff('CON', 'CON', pad=420),
    Gate('CIN', 'CIN', 450, 300),
    Diff(('NOR', 'CIN'), ('NAND', 'CIN'), pad=160),
    Gate('CI', 'CI', 450, 300),
    Diff('VDD', 'VSS'),
    Gate('SN', 'SN', 1120, 740),
    Diff(('S', 'HN'), ('S', 'H')),
    Gate('CI', 'CI', 450, 300),
    Diff('SN', 'SN'),
    Gate('HN', 'H', 450, 300),
    Diff(('CI', 'VDD'), ('CI', 'VSS')),
    Gate('H', 'H', 450, 300),
    Diff('HN', 'HN'),
]
PINS = ["A", "B", "CI", "S", "CO"]


def placed(template=None):
    return RowCell("glean_fa_1", SITES, SLOTS, START, PINS, template, bridges=CUTS,
                   sample=SAMPLE)


def density_report(cell):
    """The channel density by column, and the worst column against its free tracks."""
    table = cell.density()
    lines = cell.density_lines(table)
    worst = max(len(crossing) - capacity for _, crossing, capacity in table)
    if worst > 0:
        lines.append(f"glean_fa_1: {worst} trunks over the free Metal1 tracks at the densest "
                     f"column, which the router relieves with up to {CUTS} Metal2 cuts")
    else:
        lines.append("glean_fa_1: every column fits the free Metal1 tracks")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Place, route and draw glean_fa_1.")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--density", action="store_true", help="print the density report only")
    args = parser.parse_args(argv[1:])
    cell = placed()
    print(density_report(cell))
    if args.density:
        return 0
    try:
        cell.build()
    except RouterError as error:
        print(f"glean_fa_1: {error}", file=sys.stderr)
        return 1
    print(cell.report())
    return build(cell.cell, [argv[0]] + ([args.out] if args.out else []))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
