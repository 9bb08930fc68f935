#!/usr/bin/env python3
# ----------------------------------------------------------------------
# glean_fa_1.py    Design 2 full adder placement and channel density
# ----------------------------------------------------------------------

import argparse
import sys

from glean.cell import build
from glean.place import Diff, Gate, RowCell
from glean.router import RouterError

# ----------------------------------------------------------------------
# Devices, in nanometres, as in cells/glean_fa_1.spice (28 devices)
# ----------------------------------------------------------------------
SITES     = 25
START     = 330
CORE_P    = 450
CORE_N    = 300
OUT_P     = 1120
OUT_N     = 740

# sub-gate order from an earlier form of probes/fa_order.py that scored the
# density at terminal columns only: CI_N inverter, carry mux, CO inverter, F1,
# F2, H core, B_N inverter, H_N inverter, S inverter, S_N core. The router
# finds no route for it; the probe's report names the orders it routes furthest.
SLOTS = [
    Diff("CIN", "CIN"),
    Gate("CI", "CI", CORE_P, CORE_N),
    Diff(("VDD", "NOR"), ("VSS", "NAND")),
    Gate("CIN", "CIN", CORE_P, CORE_N),
    Diff("CON", "CON"),
    Gate("CI", "CI", CORE_P, CORE_N),
    Diff(("NAND", "CO"), ("NOR", "CO")),
    Gate("CON", "CON", OUT_P, OUT_N),
    Diff("VDD", "VSS"),
    Gate(None, "B", None, CORE_N),
    Diff("NOR", "NOR"),
    Gate("A", "A", CORE_P, CORE_N),
    Diff(("BN", "VDD"), "VSS"),
    Gate("B", None, CORE_P, None),
    Diff("NAND", "NAND"),
    Gate("A", "A", CORE_P, CORE_N),
    Diff(("VDD", "A"), ("BN", "A")),
    Gate("B", "BN", CORE_P, CORE_N),
    Diff("H", "H"),
    Gate("A", "A", CORE_P, CORE_N),
    Diff(("B", "BN"), "BN"),
    Gate("B", "B", CORE_P, CORE_N),
    Diff(("VDD", "HN"), ("VSS", "HN")),
    Gate("H", "H", CORE_P, CORE_N),
    Diff("VDD", "VSS"),
    Gate("SN", "SN", OUT_P, OUT_N),
    Diff(("S", "HN"), ("S", "H")),
    Gate("CI", "CI", CORE_P, CORE_N),
    Diff("SN", "SN"),
    Gate("HN", "H", CORE_P, CORE_N),
    Diff("CI", "CI"),
]
PINS = ["A", "B", "CI", "S", "CO"]


def placed(template=None):
    return RowCell("glean_fa_1", SITES, SLOTS, START, PINS, template)


def density_report(cell):
    """The channel density by column, and the worst column against its free tracks."""
    table = cell.density()
    lines = cell.density_lines(table)
    worst = max(len(crossing) - capacity for _, crossing, capacity in table)
    if worst > 0:
        lines.append(f"glean_fa_1: {worst} trunks over the free Metal1 tracks at the densest "
                     f"column; the cell is not routed")
    else:
        lines.append("glean_fa_1: every column fits the free Metal1 tracks")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Place glean_fa_1 and report its channel density.")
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
