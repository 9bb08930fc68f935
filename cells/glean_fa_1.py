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
SITES     = 21
START     = 330
CORE_P    = 450
CORE_N    = 300
OUT_P     = 1120
OUT_N     = 740

# carry: CO inverter, F2 and its restore, the mux, F1 and its restore
# sum, first part: B_N and CI_N inverters and the H core
# sum, second part: S inverter, H_N inverter and the S_N core
SLOTS = [
    Diff("VDD", "VSS"),
    Gate("CON", "CON", OUT_P, OUT_N),
    Diff(("CO", "NAND"), ("CO", "NOR")),
    Gate("A", "A", CORE_P, CORE_N),
    Diff("VDD", "VSS"),
    Gate("B", "B", CORE_P, CORE_N),
    Diff("NAND", "NOR"),
    Gate("CI", "CI", CORE_P, CORE_N),
    Diff("CON", "CON"),
    Gate("CIN", "CIN", CORE_P, CORE_N),
    Diff("NOR", "NAND"),
    Gate("A", "A", CORE_P, CORE_N),
    Diff("BN", "BN"),
    Gate("B", "B", CORE_P, CORE_N),
    Diff("VDD", "VSS"),
    Gate("CI", "CI", CORE_P, CORE_N),
    Diff(("CIN", "B"), ("CIN", "BN")),
    Gate("A", "A", CORE_P, CORE_N),
    Diff("H", "H"),
    Gate("B", "BN", CORE_P, CORE_N),
    Diff(("A", "S"), ("A", "S")),
    Gate("SN", "SN", OUT_P, OUT_N),
    Diff("VDD", "VSS"),
    Gate("H", "H", CORE_P, CORE_N),
    Diff("HN", ("HN", "H")),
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
    lines = [f"glean_fa_1: channel density by column (x um: trunks / free tracks)"]
    for x, crossing, capacity in table:
        mark = "  over" if len(crossing) > capacity else ""
        lines.append(f"  {x / 1000:7.3f}  {len(crossing)} / {capacity}{mark}  {' '.join(crossing)}")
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
        cell = placed()
        cell.build()
    except RouterError as error:
        print(f"glean_fa_1: {error}", file=sys.stderr)
        return 1
    print(cell.report())
    return build(cell.cell, [argv[0]] + ([args.out] if args.out else []))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
