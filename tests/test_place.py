# ----------------------------------------------------------------------
# test_place.py    Device rows refused where the rules forbid them
# ----------------------------------------------------------------------

import pytest

from glean.cell import CellError
from glean.place import Diff, Gate, RowCell

GRID = 5


def inverter(template, wp=450, wn=300, length=130):
    return RowCell("glean_probe", 4, [Diff("VDD", "VSS"), Gate("A", "A", wp, wn, length),
                                      Diff("Y", "Y")], 330, [], template)


def test_widths_on_the_grid_and_at_the_least_width_place(template, rules):
    least = rules.least_contacted_width
    widths = [d["w"] for d in inverter(template, wp=least, wn=least).placement.devices]
    assert widths == [least, least]


@pytest.mark.parametrize("row, wp, wn", [("P", 450 + 2, 300), ("N", 450, 300 - 3)])
def test_width_off_the_grid_is_refused_naming_cell_and_device(template, row, wp, wn):
    with pytest.raises(CellError, match=f"glean_probe: the {row} device of slot 1 "
                                        r"\(gate A\) has a width of \d+ nm, off the 5 nm grid"):
        inverter(template, wp, wn)


@pytest.mark.parametrize("row", ["P", "N"])
def test_width_below_the_least_is_refused_naming_cell_and_device(template, rules, row):
    # a grid step under Act.a or a contact and its Cnt.c enclosure on both sides
    narrow = rules.least_contacted_width - GRID
    wp, wn = (narrow, 300) if row == "P" else (450, narrow)
    with pytest.raises(CellError, match=f"glean_probe: the {row} device of slot 1 \\(gate A\\) "
                                        f"has a width of {narrow / 1000:.3f} um, below the least"):
        inverter(template, wp, wn)


@pytest.mark.parametrize("length, message", [
    (130 + 2, "a length of 132 nm, off the 5 nm grid"),
    (130 - GRID, "a length of 0.125 um, below the least 0.130 um"),
])
def test_length_off_the_grid_or_below_gat_a_is_refused(template, length, message):
    with pytest.raises(CellError, match=f"the P device of slot 1 \\(gate A\\) has {message}"):
        inverter(template, length=length)


def test_width_that_is_no_number_is_refused(template):
    with pytest.raises(CellError, match="has a width of 0.45 nm, off the 5 nm grid"):
        inverter(template, wp=0.45)


def test_missing_width_is_refused(template):
    with pytest.raises(CellError, match="the N device of slot 1 \\(gate A\\) has no width"):
        inverter(template, wn=None)
