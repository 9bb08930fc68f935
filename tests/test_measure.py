# ----------------------------------------------------------------------
# test_measure.py    Cell area and Metal2 figures against hand values
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from glean.measure import MeasureError, area_rows, measure, row_lines

# a three-track cell, in micrometres
WIDTH, HEIGHT = 1.44, 3.78
WELL          = (-0.1, 1.8, 1.54, 3.9)
WIRE          = (0.38, 1.0, 0.58, 3.0)


def write(path, template, wires=(WIRE,), outline=True, tops=1):
    """A GDS of one cell with an NWell past its outline and Metal2 wires."""
    layout = db.Layout()
    layout.dbu = 0.001
    layers = template["layers"]

    def layer(name):
        return layout.layer(*layers[name])

    for index in range(tops):
        cell = layout.create_cell(f"probe{index}")
        if outline:
            cell.shapes(layer("prBoundary.boundary")).insert(db.DBox(0, 0, WIDTH, HEIGHT))
        cell.shapes(layer("NWell.drawing")).insert(db.DBox(*WELL))
        for wire in wires:
            cell.shapes(layer("Metal2.drawing")).insert(db.DBox(*wire))
    layout.write(str(path))
    return str(path)


# ----------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------

def test_area_and_metal2_by_hand(template, tmp_path):
    figures = measure(write(tmp_path / "cell.gds", template), template)

    # the outline is 1.44 um by 3.78 um, and the NWell sets the box: 1.64 um by 3.90 um
    assert figures.area == pytest.approx(1.44 * 3.78, abs=1e-9)
    assert figures.box_area == pytest.approx(1.64 * 3.90, abs=1e-9)

    # one 0.20 um wire, 2.0 um long, on the track at 0.48 um of three
    assert figures.metal2_area == pytest.approx(0.40, abs=1e-9)
    assert figures.metal2_length == pytest.approx(2.0, abs=1e-9)
    assert (figures.blocked, figures.tracks) == (1, 3)


@pytest.mark.parametrize("low, high, line", [
    (0.355, 3.425, "Metal2 0.355 um from VSS and 0.355 um from VDD, 0.355 um needed from "
                   "each rail's centre line, clear of the band"),
    (0.35,  3.425, "Metal2 0.350 um from VSS and 0.355 um from VDD, 0.355 um needed from "
                   "each rail's centre line, inside the band"),
    (0.355, 3.43,  "Metal2 0.355 um from VSS and 0.350 um from VDD, 0.355 um needed from "
                   "each rail's centre line, inside the band"),
], ids=["on_the_band", "vss_inside", "vdd_inside"])
def test_rail_gaps_by_hand(template, tmp_path, low, high, line):
    # two wires, one from low up to 1.0 um and one from 2.8 um up to high; the rails'
    # centre lines lie at 0 and 3.78 um, so the gaps are low and 3.78 - high
    wires = [(0.38, low, 0.58, 1.0), (0.86, 2.8, 1.06, high)]
    figures = measure(write(tmp_path / "cell.gds", template, wires), template)
    assert figures.rail_line(0.355) == "  rule T9: " + line


def test_rail_gaps_of_a_wire_across_a_rail(template, tmp_path):
    figures = measure(write(tmp_path / "cell.gds", template, [(0.38, -0.1, 0.58, 1.0)]), template)
    assert figures.rail_gaps == [("VSS", 0), ("VDD", pytest.approx(2.78, abs=1e-9))]


def test_no_metal2_reports_no_gap(template, tmp_path):
    figures = measure(write(tmp_path / "cell.gds", template, ()), template)
    assert figures.rail_gaps == []
    assert figures.rail_line(0.355).startswith("  rule T9: no Metal2")


@pytest.mark.parametrize("left, blocked", [(1.27, 1), (1.265, 2)])
def test_track_blocked_just_inside_the_spacing(template, tmp_path, left, blocked):
    # the track at 0.96 um: a wire there would reach 1.06 um, plus 0.21 um spacing
    second = (left, 1.0, left + 0.2, 3.0)
    figures = measure(write(tmp_path / "cell.gds", template, (WIRE, second)), template)
    assert figures.blocked == blocked


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_missing_gds_fails(template, tmp_path):
    with pytest.raises(MeasureError, match="no such GDS"):
        measure(str(tmp_path / "absent.gds"), template)


def test_garbled_gds_fails(template, tmp_path):
    path = tmp_path / "cell.gds"
    path.write_text("not a GDS stream\n")
    with pytest.raises(MeasureError, match="cannot read"):
        measure(str(path), template)


def test_two_top_cells_fail(template, tmp_path):
    with pytest.raises(MeasureError, match="2 top cells"):
        measure(write(tmp_path / "cell.gds", template, tops=2), template)


def test_cell_without_outline_fails(template, tmp_path):
    with pytest.raises(MeasureError, match="no prBoundary"):
        measure(write(tmp_path / "cell.gds", template, outline=False), template)


def test_area_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "area_a"\nfigure = "a.area_um2"\nmax = 2.5\nstretch = true\n'
                    '[[spec]]\nname = "area_b"\nfigure = "b.area_um2"\nmax = 1.0\n')
    assert area_rows(str(path), "a") == [("area_a", 2.5, True)]
    assert area_rows(str(path), "c") == []


@pytest.mark.parametrize("text, match", [
    (None, "cannot read"),
    ("[[spec]\nname = ", "cannot read"),
    ('[[spec]]\nname = "area_a"\nfigure = "a.area_um2"\n', "gives no max"),
], ids=["missing", "garbled", "no_max"])
def test_bad_limits_fail(tmp_path, text, match):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        area_rows(str(path), "a")


# ----------------------------------------------------------------------
# Area rows, measured over the bounding box as signoff measures them
# ----------------------------------------------------------------------

@pytest.mark.parametrize("limit, verdict", [(6.396, "within"), (6.395, "over")])
def test_area_row_takes_the_bounding_box(template, tmp_path, limit, verdict):
    # the box is 1.64 um by 3.90 um = 6.396 um2, while the outline is only 5.4432 um2,
    # so a row at the outline's area would pass a cell that signoff fails
    figures = measure(write(tmp_path / "cell.gds", template), template)
    lines = row_lines(figures, [("area_a", limit, False), ("area_b", limit, True)])
    assert lines == [f"  area_a: 6.3960 um2 over the bounding box against {limit} um2, {verdict}",
                     f"  area_b: 6.3960 um2 over the bounding box against {limit} um2 (stretch), "
                     f"{verdict}"]
