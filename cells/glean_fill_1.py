# ----------------------------------------------------------------------
# glean_fill_1.py    One-site filler with rails, wells and ties
# ----------------------------------------------------------------------

from glean.cell import Cell


def draw(template):
    return Cell("glean_fill_1", 1, template)

