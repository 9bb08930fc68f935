# ----------------------------------------------------------------------
# measure.py    Cell area and Metal2 use from the GDS
# ----------------------------------------------------------------------

import argparse
import os
import sys
import tomllib

import klayout.db as db

from glean import template as kit_template
from glean.lef import LefError, open_top, region
from glean.primitives import Rules
from glean.qa.rails import nearest

LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "signoff", "glean.limits.toml")


class MeasureError(ValueError):
    """A GDS or limits file that gives no true figure."""


# ----------------------------------------------------------------------
# Figures of one cell
# ----------------------------------------------------------------------

class Figures:
    """Area inside the outline and over every layer, and the Metal2 a block router loses."""

    def __init__(self, name, area, box_area, metal2_area, metal2_length, blocked, tracks,
                 rail_gaps):
        self.name = name
        self.area = area
        self.box_area = box_area
        self.metal2_area = metal2_area
        self.metal2_length = metal2_length
        self.blocked = blocked
        self.tracks = tracks
        self.rail_gaps = rail_gaps

    def line(self):
        return (f"{self.name}: area {self.area:.4f} um2 inside the prBoundary "
                f"({self.box_area:.4f} um2 over the bounding box of every layer); "
                f"Metal2 {self.metal2_length:.3f} um long ({self.metal2_area:.4f} um2), "
                f"blocking {self.blocked} of {self.tracks} Metal2 tracks")

    def rail_line(self, band):
        """The least distance of the cell's Metal2 from each rail's centre line."""
        if not self.rail_gaps:
            return f"  rule T9: no Metal2, {band:.3f} um needed from each rail's centre line"
        gaps = " and ".join(f"{gap:.3f} um from {rail}" for rail, gap in self.rail_gaps)
        verdict = "clear of" if min(gap for _, gap in self.rail_gaps) >= band - 1e-9 else "inside"
        return (f"  rule T9: Metal2 {gaps}, {band:.3f} um needed from each rail's centre "
                f"line, {verdict} the band")


def measure(path, template):
    """Figures of the one top cell of a GDS.

    The area is the prBoundary's, which is signoff's CELL.area_um2 figure;
    the box area over every layer is what signoff measures for the area rows
    of the limits (signoff/glean.limits.toml). Metal2 length is the merged Metal2 area over the
    track width, which is the centreline length of wires drawn at that width. A Metal2 track is
    blocked where a wire of the track width on it would come closer than
    the Metal2 spacing to the cell's Metal2 anywhere in the cell's height.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such GDS")
    try:
        layout, cell = open_top(path)
    except LefError as error:
        raise MeasureError(str(error)) from None
    box = cell.dbbox()
    if box.empty():
        raise MeasureError(f"{path}: the cell {cell.name} is empty")

    metal2 = region(layout, cell, template, "Metal2.drawing")
    unit = layout.dbu
    track = template["tracks"]["Metal2"]
    width, pitch, offset = track["width"], track["pitch"], track["offset"]
    space = template["rules"]["Mn_b"]
    area = metal2.area() * unit * unit

    # tracks from the outline's left edge up to its right, each probed by a wire of the
    # track width; the track on the right edge belongs to the neighbour
    outline = (region(layout, cell, template, "prBoundary.boundary")
               + region(layout, cell, template, "prBoundary.drawing"))
    if outline.is_empty():
        raise MeasureError(f"{path}: the cell {cell.name} has no prBoundary")
    edge = outline.bbox().to_dtype(unit)
    first = -int(-(edge.left - offset) // pitch)
    xs = [offset + k * pitch for k in range(first, int((edge.right - offset) // pitch) + 1)
          if edge.left - 1e-6 <= offset + k * pitch < edge.right - 1e-6]
    blocked = 0
    for x in xs:
        probe = db.DBox(x - width / 2 - space, box.bottom, x + width / 2 + space, box.top)
        hit = metal2 & db.Region(probe.to_itype(unit))
        if not hit.is_empty():
            blocked += 1

    # the least distance to each rail's centre line, as the rails check measures it
    rail_gaps = []
    if not metal2.is_empty():
        rails = template["rails"]
        for rail, key in (("VSS", "vss_y"), ("VDD", "vdd_y")):
            gap, _, _ = nearest(metal2.merged(), round(rails[key] / unit))
            rail_gaps.append((rail, gap * unit))
    return Figures(cell.name, edge.width() * edge.height(), box.width() * box.height(), area,
                   area / width, blocked, len(xs), rail_gaps)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def area_rows(path, name):
    """The locked rows on the cell's area, as (row, limit, stretch)."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the limits ({error})") from None
    rows = []
    for row in limits.get("spec", []):
        if row.get("figure") == f"{name}.area_um2":
            if "max" not in row:
                raise MeasureError(f"{path}: row {row.get('name')} gives no max")
            rows.append((row["name"], row["max"], bool(row.get("stretch", False))))
    return rows


def row_lines(figures, rows):
    """Each area row against the cell's box area, which signoff measures for these rows."""
    lines = []
    for row, limit, stretch in rows:
        verdict = "within" if figures.box_area <= limit + 1e-9 else "over"
        lines.append(f"  {row}: {figures.box_area:.4f} um2 over the bounding box against "
                     f"{limit} um2{' (stretch)' if stretch else ''}, {verdict}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Print each cell's area and Metal2 use.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv[1:])
    try:
        template = kit_template.load()
        for path in args.gds:
            figures = measure(path, template)
            print(figures.line())
            print(figures.rail_line(Rules(template).rail_band / 1000))
            for line in row_lines(figures, area_rows(args.limits, figures.name)):
                print(line)
    except (MeasureError, kit_template.TemplateError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
