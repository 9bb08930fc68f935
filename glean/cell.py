# ----------------------------------------------------------------------
# cell.py    Row-cell frame and GDS writer
# ----------------------------------------------------------------------

import datetime
import os

import gdstk

from glean import primitives, template as kit_template
from glean.primitives import Rect, Rules

# every GDS carries this timestamp, so that a rebuild is byte for byte the same
TIMESTAMP = datetime.datetime(1970, 1, 1)


class CellError(ValueError):
    """A cell that cannot be drawn as asked."""


def nm(value):
    return round(value * 1000)


class Cell:
    """A row cell: the template's frame plus the devices and wires drawn on it."""

    def __init__(self, name, sites, template=None):
        self.template = template or kit_template.load()
        self.rules = Rules(self.template)
        self.name = name
        self.sites = sites
        self.site_width = nm(self.template["site"]["width"])
        self.width = sites * self.site_width
        self.height = nm(self.template["site"]["height"])
        self.shapes = []
        self.pins = []
        self.frame()

    # ------------------------------------------------------------------
    # Frame
    # ------------------------------------------------------------------

    def frame(self):
        t, rules = self.template, self.rules
        width, height = self.width, self.height

        # boundary
        self.add(Rect("prBoundary.boundary", 0, 0, width, height))

        # rails with their pins
        for net, rail in self.rails():
            self.add(rail)
            self.pin(net, rail)

        # NWell band
        well = t["nwell"]
        beyond = nm(well["beyond"])
        self.add(Rect("NWell", -beyond, nm(well["bottom"]), width + beyond, nm(well["top"])))

        # pSD bands, widened past the sides where a narrow cell would miss pSD.k
        beyond = nm(t["psd"]["beyond"])
        for bottom, top in t["psd"]["bands"]:
            bottom, top = nm(bottom), nm(top)
            least = -(-rules.area("pSD_k") // (top - bottom))
            extra = max(beyond, rules.snap_up(-(-(least - width) // 2)))
            self.add(Rect("pSD", -extra, bottom, width + extra, top))

        # tie strips, one contact a site
        taps = t["taps"]
        offset = nm(taps["site_offset"])
        centres = [site * self.site_width + offset for site in range(self.sites)]
        for kind, strip in (("ptap1", taps["vss_strip"]), ("ntap1", taps["vdd_strip"])):
            for shape in primitives.tie(rules, kind, 0, width, nm(strip[0]), nm(strip[1]), centres):
                self.add(shape)

    def rails(self):
        """The VSS and VDD rails across the cell, from the template."""
        rails = self.template["rails"]
        half = nm(rails["width"]) // 2
        return [(net, Rect("Metal1", 0, nm(rails[key]) - half, self.width, nm(rails[key]) + half))
                for net, key in (("VSS", "vss_y"), ("VDD", "vdd_y"))]

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def add(self, *shapes):
        for shape in shapes:
            if isinstance(shape, (list, tuple)):
                self.add(*shape)
            else:
                self.shapes.append(shape)

    def pin(self, net, rect, label=None):
        """A Metal1 pin shape on the pin layer, labelled in the top cell."""
        if rect.layer != "Metal1":
            raise CellError(f"{self.name}: pin {net} must be on Metal1, not {rect.layer}")
        if label is None:
            label = ((rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2)
        self.pins.append((net, Rect("Metal1.pin", rect.x0, rect.y0, rect.x1, rect.y1), label))

    def layer(self, name):
        full = name if "." in name else f"{name}.drawing"
        try:
            return self.template["layers"][full]
        except KeyError:
            raise CellError(f"{self.name}: the template has no layer {full}") from None

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def area_um2(self):
        return round(self.width * self.height / 1e6, 4)

    def report(self):
        """Lines that describe how the cell was drawn; a frame-only cell has none."""
        return []

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        for shape in self.shapes:
            layer, datatype = self.layer(shape.layer)
            top.add(gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000),
                                    (shape.x1 / 1000, shape.y1 / 1000),
                                    layer=layer, datatype=datatype))
        text_layer, text_type = self.layer("Metal1.text")
        for net, rect, (x, y) in self.pins:
            layer, datatype = self.layer(rect.layer)
            top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000),
                                    (rect.x1 / 1000, rect.y1 / 1000),
                                    layer=layer, datatype=datatype))
            top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=text_layer, texttype=text_type))
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        library.write_gds(path, timestamp=TIMESTAMP)
        return path

