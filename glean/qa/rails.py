# ----------------------------------------------------------------------
# rails.py    Supply rails and the power-via band of rule T9
# ----------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

from glean import template as kit_template
from glean.primitives import Rules
from glean.qa.tracks import (TracksError, database_units, kit_cells, labels, layer_pairs,
                             layer_region, number, one_top, table, write)

RAILS     = ("VSS", "VDD")
CENTRES   = {"VSS": "vss_y", "VDD": "vdd_y"}
BOUNDARY  = "prBoundary.boundary"
METAL2    = "Metal2.drawing"
SPACING   = "Mn_b"
GENERATOR = "glean/qa/rails.py"
PARTS     = ("rail", "pin", "label", "band")


class RailsError(ValueError):
    """An input that the rails check cannot read."""


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

def read_template(path):
    """The rails, layers and rule T9 band that the check takes from the template."""
    try:
        template = kit_template.load(path)
    except kit_template.TemplateError as error:
        raise RailsError(str(error)) from None
    if not isinstance(template, dict):
        raise RailsError(f"{path}: the template is not a table")

    rails = template.get("rails")
    keys = ("width",) + tuple(CENTRES.values())
    if (not isinstance(rails, dict) or not isinstance(rails.get("layer"), str)
            or not all(is_number(rails.get(key)) for key in keys)):
        raise RailsError(f"{path}: the template has no rails with a layer, "
                         f"{', '.join(keys)}")
    if rails["width"] <= 0:
        raise RailsError(f"{path}: the template gives the rails a width of {rails['width']} um")

    layers = template.get("layers")
    if not isinstance(layers, dict):
        raise RailsError(f"{path}: the template has no layers")
    metal = rails["layer"]
    names = (f"{metal}.drawing", f"{metal}.pin", f"{metal}.text", METAL2, BOUNDARY)

    pairs = layer_pairs(layers, names, path, RailsError)

    rules = template.get("rules")
    spacing = rules.get(SPACING) if isinstance(rules, dict) else None
    if not is_number(spacing) or spacing <= 0:
        raise RailsError(f"{path}: the template has no Metal2 spacing {SPACING}")
    via1 = template.get("via1")
    pad = via1.get("metal2") if isinstance(via1, dict) else None
    if not (isinstance(pad, list) and len(pad) == 2
            and all(is_number(value) and value > 0 for value in pad)):
        raise RailsError(f"{path}: the template has no Via1 Metal2 pad")

    # the router's own derivation, so that the check and the router never drift apart
    try:
        band = Rules(template).rail_band
    except KeyError as error:
        raise RailsError(f"{path}: the template lacks {error}, which "
                         "glean.primitives.Rules reads") from None
    except (TypeError, IndexError, ValueError) as error:
        raise RailsError(f"{path}: glean.primitives.Rules cannot read the template "
                         f"({error})") from None

    return {"source": path, "metal": metal,
            "layers": pairs,
            "width": float(rails["width"]),
            "centres": {name: float(rails[key]) for name, key in CENTRES.items()},
            "band": band / 1000, "spacing": float(spacing), "pad": [float(v) for v in pad],
            "via": via1.get("via", "Via1"),
            "sources": {"rails": rails.get("source"), "layers": layers.get("source"),
                        "rules": rules.get("source"), "via1": via1.get("source")}}


class Frame:
    """The template's figures in one layout's database units."""

    def __init__(self, template, dbu):
        self.source, self.dbu = template["source"], dbu
        self.width   = self.units(template["width"], "the rail width")
        self.centres = {name: self.units(value, f"the {name} rail centre")
                        for name, value in template["centres"].items()}
        self.band    = self.units(template["band"], "the rule T9 band")

    def units(self, value, what):
        return database_units(value, self.dbu, what, self.source, RailsError)


# ----------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------

def rail_band(metal, left, right, centre):
    """The y interval around centre over which metal covers left to right, or None.

    Each gap polygon is connected, so its bounding box is its projection on y.
    """
    box = metal.bbox()
    if box.empty():
        return None
    low, high = min(box.bottom, centre) - 1, max(box.top, centre) + 1
    gaps = db.Region(db.Box(left, low, right, high)) - metal
    bottom, top = low, high
    for polygon in gaps.each():
        edge = polygon.bbox()
        if edge.bottom < centre < edge.top:
            return None
        if edge.top <= centre:
            bottom = max(bottom, edge.top)
        else:
            top = min(top, edge.bottom)
    return (bottom, top) if top > bottom else None


def rail_pins(pins, texts, name, left, right, centre, width):
    """Whether the rail's place holds a pin shape, and a label of its name on one."""
    place = db.Region(db.Box(left, centre - width // 2, right, centre + width - width // 2))
    shapes = pins.overlapping(place)
    labelled = any(text == name and not shapes.interacting(
                       db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()
                   for text, x, y in texts)
    return not shapes.is_empty(), labelled


def nearest(metal2, centre):
    """The least distance from Metal2 to a centre line, and the point that gives it.

    Among equals the point with the least x, then y, is taken, whatever the order
    in which the shapes were drawn.
    """
    found = []
    for polygon in metal2.each():
        box = polygon.bbox()
        if box.bottom <= centre <= box.top:
            cut = db.Region(polygon) & db.Region(db.Box(box.left, centre - 1,
                                                         box.right, centre + 1))
            found.append((0, cut.bbox().left, centre))
            continue
        y = box.bottom if box.bottom > centre else box.top
        x = min(point.x for point in polygon.each_point_hull() if point.y == y)
        found.append((abs(y - centre), x, y))
    return min(found) if found else None


def check_cell(layout, cell, template, path):
    """The figures of each rail and the Metal2 nearest its centre line."""
    frame = Frame(template, layout.dbu)
    layers, metal = template["layers"], template["metal"]
    outline = layer_region(layout, cell, layers[BOUNDARY]).bbox()
    if outline.empty():
        raise RailsError(f"{path}: {cell.name} has no {BOUNDARY} shape to give its width")

    metal1 = layer_region(layout, cell, layers[f"{metal}.drawing"])
    pins = layer_region(layout, cell, layers[f"{metal}.pin"])
    texts = labels(layout, cell, layers[f"{metal}.text"])
    metal2 = layer_region(layout, cell, layers[METAL2])

    rails = {}
    for name in RAILS:
        centre = frame.centres[name]
        pin, label = rail_pins(pins, texts, name, outline.left, outline.right, centre,
                               frame.width)
        rails[name] = {"centre": centre, "band": rail_band(metal1, outline.left,
                                                           outline.right, centre),
                       "pin": pin, "label": label, "metal2": nearest(metal2, centre)}
    return {"rails": rails, "frame": frame, "left": outline.left, "right": outline.right,
            "dbu": layout.dbu, "source": path}


# ----------------------------------------------------------------------
# Misses
# ----------------------------------------------------------------------

def um(value, dbu):
    return number(value * dbu)


def rail_figures(rail, dbu):
    """Width and centre of a measured rail in um, or None where it does not span."""
    if rail["band"] is None:
        return None
    bottom, top = rail["band"]
    return number((top - bottom) * dbu), number((top + bottom) / 2 * dbu)


def misses(cell, found, template):
    """Each part of the check that a cell misses, as (rail, part, sentence)."""
    dbu, frame, rails = found["dbu"], found["frame"], found["rails"]
    result = []
    for name in RAILS:
        rail = rails[name]
        centre = um(rail["centre"], dbu)
        if rail["band"] is None:
            result.append((name, "rail", f"{cell} {name} rail: no {template['metal']} runs "
                           f"across the cell from x = {um(found['left'], dbu)} to "
                           f"{um(found['right'], dbu)} um on its centre line y = {centre} um"))
        else:
            bottom, top = rail["band"]
            if top - bottom != frame.width or bottom + top != 2 * rail["centre"]:
                width, middle = rail_figures(rail, dbu)
                result.append((name, "rail", f"{cell} {name} rail is {width} um wide on "
                               f"y = {middle} um, where the template gives "
                               f"{number(template['width'])} um on y = {centre} um"))
        if not rail["pin"]:
            result.append((name, "pin", f"{cell} {name} rail has no {template['metal']} pin "
                           "shape"))
        elif not rail["label"]:
            result.append((name, "label", f"{cell} {name} rail has no {name} label on its "
                           "pin shape"))
        near = rail["metal2"]
        if near is not None and near[0] < frame.band:
            result.append((name, "band", f"{cell} Metal2 at ({um(near[1], dbu)}, "
                           f"{um(near[2], dbu)}) lies {um(near[0], dbu)} um from the {name} "
                           f"rail's centre line, inside the {number(template['band'])} um "
                           "band of rule T9"))
    return result


class Run:
    """What one run read and the figures it found."""

    def __init__(self, template):
        self.template = template
        self.cells = {}

    def add(self, layout, cell, path):
        if cell.name in self.cells:
            raise RailsError(f"{path}: cell {cell.name} is also in "
                             f"{self.cells[cell.name]['source']}")
        self.cells[cell.name] = check_cell(layout, cell, self.template, path)

    def misses(self):
        return [(cell, *miss) for cell in sorted(self.cells)
                for miss in misses(cell, self.cells[cell], self.template)]


def read_glean(run, paths):
    for path in paths:
        layout, top = one_top(path)
        run.add(layout, top, path)


def read_kit(run, path):
    layout, cells = kit_cells(path)
    for cell in cells:
        run.add(layout, cell, path)


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def read_sentence(template):
    sources = template["sources"]
    pad = template["pad"]
    return (f"The rails and the Metal2 were read by {GENERATOR} from each cell's GDS. The "
            f"template ({template['source']}) gives {template['metal']} rails "
            f"{number(template['width'])} um wide centred on y = "
            f"{number(template['centres']['VSS'])} um (VSS) and "
            f"{number(template['centres']['VDD'])} um (VDD), read from the kit's LEF "
            f"({sources['rails']}), and the layers from the kit's layer map "
            f"({sources['layers']}). A rail's width and centre are those of the band around "
            f"the template's centre over which {template['metal']} drawing covers the whole "
            "width of the cell's prBoundary, so a strap that joins the rail does not count, "
            "and each must equal the template's. Each rail must carry a pin shape and a label "
            f"of its name on it. Rule T9 keeps cell Metal2 {number(template['band'])} um from "
            f"each rail's centre line, half the long side of the {template['via']} Metal2 pad "
            f"of {number(pad[0])} by {number(pad[1])} um ({sources['via1']}) plus the Metal2 "
            f"spacing {SPACING} of {number(template['spacing'])} um ({sources['rules']}), as "
            "glean.primitives.Rules derives it for the router.")


def metal2_cell(found):
    """The least distance to each rail and the point of the closest Metal2, in um."""
    dbu, rails = found["dbu"], found["rails"]
    distances = [um(rails[name]["metal2"][0], dbu) if rails[name]["metal2"] else "-"
                 for name in RAILS]
    points = [rails[name]["metal2"] for name in RAILS if rails[name]["metal2"]]
    if not points:
        return distances, "no Metal2"
    _, x, y = min(points)
    return distances, f"({um(x, dbu)}, {um(y, dbu)})"


def glean_report(run):
    template, found_misses = run.template, run.misses()
    failed = {(cell, rail, part) for cell, rail, part, _ in found_misses}
    lines = ["## Rails", "", read_sentence(template) + " Each cell was read as the one top "
             "cell of its own GDS file.", ""]

    lines += ["The following table gives each rail's measured width and centre, and whether "
              "it carries its pin shape and label.", ""]
    rows = []
    for cell in sorted(run.cells):
        found = run.cells[cell]
        for name in RAILS:
            rail = found["rails"][name]
            figures = rail_figures(rail, found["dbu"]) or ("not across the cell", "-")
            result = "fail" if any((cell, name, part) in failed
                                   for part in ("rail", "pin", "label")) else "pass"
            rows.append((cell, name, *figures, "yes" if rail["pin"] else "no",
                         "yes" if rail["label"] else "no", result))
    lines += table(["Cell", "Rail", "Width (um)", "Centre (um)", "Pin shape", "Label", "Result"],
                   rows)
    lines.append("")

    lines += [f"The following table gives each cell's GDS file and the least distance from "
              f"its Metal2 to each rail's centre line, against the band of "
              f"{number(template['band'])} um.", ""]
    rows = []
    for cell in sorted(run.cells):
        found = run.cells[cell]
        distances, closest = metal2_cell(found)
        result = "fail" if any((cell, name, "band") in failed for name in RAILS) else "pass"
        rows.append((cell, found["source"], *distances, closest, result))
    lines += table(["Cell", "GDS file", "Least to VSS (um)", "Least to VDD (um)",
                    "Closest Metal2 (um)", "Result"], rows)
    lines.append("")

    if found_misses:
        lines.append(f"{len(found_misses)} parts of the check are missed:")
        lines.append("")
        lines += [f"- {sentence}." for _, _, _, sentence in found_misses]
    else:
        lines.append(f"Every one of the {len(run.cells)} cells meets every part of the check.")
    return "\n".join(lines) + "\n"


def kit_counts(run):
    """The cells that miss each part of the check."""
    counts = {part: set() for part in PARTS}
    for cell, _, part, _ in run.misses():
        counts[part].add(cell)
    return counts


def kit_report(run, kit_path):
    found_misses, counts = run.misses(), kit_counts(run)
    lines = ["## Rails", "", read_sentence(run.template) + f" Every top cell of the kit's GDS "
             f"({kit_path}) was checked. The kit cells are reported only and gate nothing.", ""]
    lines += ["The following table gives the count of kit cells that miss each part of the "
              "check.", ""]
    lines += table(["Cells checked", "Rail off the template", "No pin shape", "No label",
                    "Metal2 in the band"],
                   [(len(run.cells), *(len(counts[part]) for part in PARTS))])
    lines.append("")

    upper = [(cell, *metal2_cell(run.cells[cell])) for cell in sorted(run.cells)]
    upper = [(cell, *distances, closest) for cell, distances, closest in upper
             if closest != "no Metal2"]
    if upper:
        verb = "holds" if len(upper) == 1 else "hold"
        lines += [f"{len(upper)} of the {len(run.cells)} kit cells {verb} Metal2. The following "
                  "table gives the least distance from it to each rail's centre line.", ""]
        lines += table(["Cell", "Least to VSS (um)", "Least to VDD (um)",
                        "Closest Metal2 (um)"], upper)
    else:
        lines.append("No kit cell holds Metal2.")
    lines.append("")

    if found_misses:
        lines += ["The following table lists each miss of a kit cell.", ""]
        lines += table(["Cell", "Rail", "Part", "Finding"],
                       [(cell, rail, part, sentence)
                        for cell, rail, part, sentence in found_misses])
    else:
        lines.append("Every kit cell meets every part of the check.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def figures_line(cell, found):
    dbu, parts = found["dbu"], []
    for name in RAILS:
        figures = rail_figures(found["rails"][name], dbu)
        parts.append(f"{name} {figures[0]} um wide on y = {figures[1]} um" if figures
                     else f"{name} not across the cell")
    distances, closest = metal2_cell(found)
    if closest == "no Metal2":
        parts.append("no Metal2")
    else:
        parts.append(f"Metal2 {distances[0]} um from VSS and {distances[1]} um from VDD")
    return f"{cell}: " + ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the supply rails and the power-via band of rule T9.")
    parser.add_argument("gds", nargs="*", help="GDS files that each hold one GLEAN cell")
    parser.add_argument("--template", default="build/template.json")
    parser.add_argument("--kit", metavar="GDS", help="check every top cell of the kit's GDS "
                        "and report without gating")
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)
    if bool(args.kit) == bool(args.gds):
        parser.error("give either GLEAN GDS files or --kit GDS")

    try:
        run = Run(read_template(args.template))
        if args.kit:
            read_kit(run, args.kit)
        else:
            read_glean(run, args.gds)
    except (RailsError, TracksError) as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1

    found_misses = run.misses()
    for cell in sorted(run.cells):
        print(figures_line(cell, run.cells[cell]))

    if args.kit:
        write(args.report, kit_report(run, args.kit))
        counts = kit_counts(run)
        for _, _, _, sentence in found_misses:
            print(f"rails: kit finding: {sentence}")
        print(f"rails: {args.report}, {len(run.cells)} kit cells, "
              f"{len(counts['rail'])} with a rail off the template, "
              f"{len(counts['pin'])} with no pin shape, {len(counts['label'])} with no label, "
              f"{len(counts['band'])} with Metal2 in the band")
        return 0

    write(args.report, glean_report(run))
    for _, _, _, sentence in found_misses:
        print(f"rails: {sentence}", file=sys.stderr)
    print(f"rails: {args.report}, {len(run.cells)} cells, {len(found_misses)} misses")
    return 1 if found_misses else 0


if __name__ == "__main__":
    sys.exit(main())
