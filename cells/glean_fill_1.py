#!/usr/bin/env python3
# ----------------------------------------------------------------------
# glean_fill_1.py    One-site filler with rails, wells and ties
# ----------------------------------------------------------------------

import sys

from glean.cell import Cell, build


def draw(template=None):
    return Cell("glean_fill_1", 1, template)


if __name__ == "__main__":
    sys.exit(build(draw(), sys.argv))
