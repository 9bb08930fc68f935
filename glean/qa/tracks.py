# ----------------------------------------------------------------------
# tracks.py    On-grid Via1 access points of every signal pin
# ----------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

from glean import platform as flow_platform
from glean import template as kit_template

LIMIT     = 1
SUPPLIES  = ("VDD", "VSS")
LAYERS    = ("Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing", "Metal2.drawing",
             "Metal2.pin", "Metal2.text")
SPACING   = "Mn_b"
GENERATOR = "glean/qa/tracks.py"
DIRECTION = {"Metal1": ("HORIZONTAL", "y"), "Metal2": ("VERTICAL", "x")}


class TracksError(ValueError):
    """An input that the tracks check cannot read."""


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def points_text(count):
    return f"{count} on-grid access point{'' if count == 1 else 's'}"


# ----------------------------------------------------------------------
# Template and technology LEF
# ----------------------------------------------------------------------

def layer_pairs(layers, names, path, error=TracksError):
    """The GDS layer and datatype of each named template layer; error names those
    that the template lacks."""
    pairs = {}
    for name in names:
        value = layers.get(name)
        if (isinstance(value, list) and len(value) == 2
                and all(isinstance(item, int) for item in value)):
            pairs[name] = tuple(value)
    missing = [name for name in names if name not in pairs]
    if missing:
        raise error(f"{path}: the template lacks the layers {', '.join(missing)}")
    return pairs


def read_template(path):
    """The layers and the Metal2 spacing that the check takes from the template."""
    try:
        template = kit_template.load(path)
    except kit_template.TemplateError as error:
        raise TracksError(str(error)) from None
    layers = template.get("layers") if isinstance(template, dict) else None
    rules = template.get("rules") if isinstance(template, dict) else None
    if not isinstance(layers, dict) or not isinstance(rules, dict):
        raise TracksError(f"{path}: the template has no layers or no rules")

    pairs = layer_pairs(layers, LAYERS, path)
    spacing = rules.get(SPACING)
    if isinstance(spacing, bool) or not isinstance(spacing, (int, float)) or spacing <= 0:
        raise TracksError(f"{path}: the template has no Metal2 spacing {SPACING}")
    return {"layers": pairs, "spacing": float(spacing),
            "source": path}


def read_lef(path):
    """The Metal1 and Metal2 tracks and the Via1 shapes of the technology LEF."""
    try:
        tracks, via1 = kit_template.read_tech(path)
    except kit_template.TemplateError as error:
        raise TracksError(str(error)) from None
    for layer, (direction, _) in DIRECTION.items():
        if tracks[layer]["direction"] != direction:
            raise TracksError(f"{path}: LAYER {layer} is {tracks[layer]['direction']}, "
                              f"the check needs it {direction}")
        if tracks[layer]["pitch"] <= 0:
            raise TracksError(f"{path}: LAYER {layer} has a PITCH of {tracks[layer]['pitch']}")
    return tracks, via1


def database_units(value, dbu, what, source, error=TracksError):
    """value in um as a whole number of database units, or error naming what and source."""
    count = round(value / dbu)
    if abs(count * dbu - value) > 1e-9:
        raise error(f"{source}: {what} of {value} um is not a whole number of {dbu} um "
                    f"database units")
    return count


class Grid:
    """The technology LEF's tracks and Via1 shapes in database units."""

    def __init__(self, tracks, via1, spacing, dbu):
        self.source, self.via1, self.dbu = tracks["source"], via1, dbu

        self.row_pitch     = self.units(tracks["Metal1"]["pitch"], "the Metal1 PITCH")
        self.row_offset    = self.units(tracks["Metal1"]["offset"], "the Metal1 OFFSET")
        self.column_pitch  = self.units(tracks["Metal2"]["pitch"], "the Metal2 PITCH")
        self.column_offset = self.units(tracks["Metal2"]["offset"], "the Metal2 OFFSET")
        self.landings      = self.halves(via1["metal1"], "Metal1 landing")
        self.pads          = self.halves(via1["metal2"], "Metal2 pad")
        self.spacing       = self.units(spacing, f"the Metal2 spacing {SPACING}")

    def units(self, value, what):
        return database_units(value, self.dbu, what, self.source)

    def halves(self, size, what):
        """Half sizes of both orientations of a via shape."""
        long, short = (self.units(value, f"the {self.via1['via']} {what}") for value in size)
        if long % 2 or short % 2:
            raise TracksError(f"{self.source}: the {self.via1['via']} {what} of "
                              f"{size[0]} by {size[1]} um cannot be centred on a track "
                              "in whole database units")
        return [(long // 2, short // 2), (short // 2, long // 2)]

    @staticmethod
    def positions(low, high, offset, pitch):
        first = -((offset - low) // pitch)
        last = (high - offset) // pitch
        return [offset + k * pitch for k in range(first, last + 1)]

    def lands(self, metal, x, y):
        return any((db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                    - metal).is_empty()
                   for half_x, half_y in self.landings)

    def clears(self, obstacles, x, y):
        if obstacles.is_empty():
            return True
        for half_x, half_y in self.pads:
            pad = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
            if not obstacles.interacting(pad).is_empty():
                continue

            # shielding off, so that a nearer obstacle never hides a farther one
            close = pad.separation_check(obstacles, self.spacing, False, db.Region.Euclidian,
                                         shielded=False)
            if close.is_empty():
                return True
        return False

    def access_points(self, metal, obstacles):
        """Track crossings where a Via1 lands on metal and its pad clears obstacles."""
        box = metal.bbox()
        if box.empty():
            return []
        points = []
        for y in self.positions(box.bottom, box.top, self.row_offset, self.row_pitch):
            for x in self.positions(box.left, box.right, self.column_offset, self.column_pitch):
                if self.lands(metal, x, y) and self.clears(obstacles, x, y):
                    points.append((x, y))
        return points


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def open_gds(path):
    if not os.path.isfile(path):
        raise TracksError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise TracksError(f"{path}: cannot read the GDS ({error})") from None
    if not layout.top_cells():
        raise TracksError(f"{path}: the GDS holds no cell")
    return layout


def layer_region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            point = text.trans.disp
            found.append((text.string, point.x, point.y))
        iterator.next()
    return sorted(found)


def net_metal(layout, cell, layers):
    """Each net's Metal1 and Metal2, joined through Via1."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = []
    for name in ("Metal1.drawing", "Via1.drawing", "Metal2.drawing"):
        index = layout.find_layer(*layers[name])
        regions.append(extractor.make_layer(name) if index is None
                       else extractor.make_layer(index, name))
    metal1, via1, metal2 = regions
    for region in regions:
        extractor.connect(region)
    extractor.connect(metal1, via1)
    extractor.connect(via1, metal2)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        return []
    nets = []
    for net in circuit.each_net():
        upper = extractor.shapes_of_net(net, metal2, True)
        if not upper.is_empty():
            nets.append((extractor.shapes_of_net(net, metal1, True).merged(), upper.merged()))
    return nets


def pin_shapes(layout, cell, layers, layer, where):
    """The pin shapes under each label of one metal, by pin name."""
    shapes = layer_region(layout, cell, layers[f"{layer}.pin"])
    found = {}
    for name, x, y in labels(layout, cell, layers[f"{layer}.text"]):
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        under = shapes.interacting(spot)
        if under.is_empty():
            raise TracksError(f"{where}: label {name} at ({number(x * layout.dbu)}, "
                              f"{number(y * layout.dbu)}) has no {layer} pin shape under it")
        found[name] = found.get(name, db.Region()) + under
    return found


def read_pins(layout, cell, layers, path):
    """Each signal pin's Metal1 and the Metal2 of other nets around it.

    Signal pins labelled on Metal2 alone are returned by name apart, because
    they are reached on Metal2 and have no Metal1 landing to count.
    """
    where = f"{path}: {cell.name}"
    shapes = {name: under for name, under
              in pin_shapes(layout, cell, layers, "Metal1", where).items()
              if name not in SUPPLIES}
    upper_only = sorted(name for name in pin_shapes(layout, cell, layers, "Metal2", where)
                        if name not in SUPPLIES and name not in shapes)
    if not shapes:
        return {}, upper_only

    metal1 = layer_region(layout, cell, layers["Metal1.drawing"])
    metal2 = layer_region(layout, cell, layers["Metal2.drawing"])
    nets = net_metal(layout, cell, layers) if not metal2.is_empty() else []
    pins = {}
    for name in sorted(shapes):
        metal = metal1.interacting(shapes[name])
        if metal.is_empty():
            raise TracksError(f"{where}: the pin shapes of {name} lie on no Metal1 drawing")
        same = db.Region()
        for lower, upper in nets:
            if not lower.interacting(metal).is_empty():
                same += upper
        pins[name] = (metal, metal2 - same)
    return pins, upper_only


def check_cell(layout, cell, layers, grid, path):
    """The access points of each Metal1 signal pin, and the Metal2 signal pins."""
    pins, upper_only = read_pins(layout, cell, layers, path)
    points = {name: grid.access_points(metal, obstacles)
              for name, (metal, obstacles) in pins.items()}
    return points, upper_only


def lowest(points):
    """The pin with the fewest access points, the first by name among equals."""
    if not points:
        return None
    name = min(sorted(points), key=lambda pin: len(points[pin]))
    return name, len(points[name])


class Run:
    """What one run read and the access points it found."""

    def __init__(self, template, tracks, via1):
        self.template, self.tracks, self.via1 = template, tracks, via1
        self.grids = {}
        self.cells = {}
        self.upper_only = {}
        self.sources = {}

    def grid(self, dbu):
        if dbu not in self.grids:
            self.grids[dbu] = Grid(self.tracks, self.via1, self.template["spacing"], dbu)
        return self.grids[dbu]

    def add(self, layout, cell, path):
        if cell.name in self.cells:
            raise TracksError(f"{path}: cell {cell.name} is also in {self.sources[cell.name]}")
        points, upper_only = check_cell(layout, cell, self.template["layers"],
                                        self.grid(layout.dbu), path)
        self.cells[cell.name] = points
        self.upper_only[cell.name] = upper_only
        self.sources[cell.name] = path

    def pins(self):
        return [(cell, pin, len(points)) for cell, found in sorted(self.cells.items())
                for pin, points in sorted(found.items())]

    def under(self):
        return [(cell, pin, count) for cell, pin, count in self.pins() if count < LIMIT]

    def unpinned(self):
        return [cell for cell, found in sorted(self.cells.items())
                if not found and not self.upper_only[cell]]

    def uncounted(self):
        return [(cell, pin) for cell, names in sorted(self.upper_only.items()) for pin in names]


def one_top(path):
    """The layout of a GLEAN cell's GDS and its one top cell."""
    layout = open_gds(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TracksError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def kit_cells(path):
    """The layout of the kit's GDS and its top cells by name."""
    layout = open_gds(path)
    return layout, sorted(layout.top_cells(), key=lambda top: top.name)


def read_glean(run, paths):
    for path in paths:
        layout, top = one_top(path)
        run.add(layout, top, path)
        if run.upper_only[top.name]:
            raise TracksError(f"{path}: {top.name} pin {run.upper_only[top.name][0]} "
                              "is labelled on Metal2 only, and the check counts the Via1 "
                              "access of Metal1 pins")


def read_kit(run, path):
    layout, cells = kit_cells(path)
    for cell in cells:
        run.add(layout, cell, path)


# ----------------------------------------------------------------------
# Platform tracks
# ----------------------------------------------------------------------

def platform_path(given):
    if given:
        return given
    folder = flow_platform.platform_dir(os.environ.get("FLOW_HOME", ""))
    return os.path.join(folder, flow_platform.TRACKS_FILE)


def compare_platform(tracks, platform, path):
    """Rows of LEF and platform pitch and offset in each layer's preferred direction."""
    rows = []
    for layer, (direction, axis) in DIRECTION.items():
        if layer not in platform:
            raise TracksError(f"{path}: no make_tracks line for {layer}")
        rows.append({"layer": layer, "direction": direction.lower(), "axis": axis,
                     "lef_pitch": tracks[layer]["pitch"],
                     "lef_offset": tracks[layer]["offset"],
                     "platform_pitch": platform[layer][f"{axis}_pitch"],
                     "platform_offset": platform[layer][f"{axis}_offset"]})
    return rows


def differences(rows):
    found = []
    for row in rows:
        for figure in ("pitch", "offset"):
            lef, flow = row[f"lef_{figure}"], row[f"platform_{figure}"]
            if lef != flow:
                found.append(f"The platform gives {row['layer']} a {figure} of "
                             f"{number(flow)} um where the technology LEF gives "
                             f"{number(lef)} um.")
    return found


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def read_sentence(run):
    tracks, via1 = run.tracks, run.via1
    metal1, metal2 = tracks["Metal1"], tracks["Metal2"]
    return (f"The tracks and the Via1 shapes were read by {GENERATOR} from the technology "
            f"LEF ({tracks['source']}). Metal1 tracks are horizontal with a pitch of "
            f"{number(metal1['pitch'])} um and an offset of {number(metal1['offset'])} um, "
            f"and Metal2 tracks are vertical with a pitch of {number(metal2['pitch'])} um "
            f"and an offset of {number(metal2['offset'])} um. An on-grid access point is "
            f"a crossing of a Metal1 and a Metal2 track in the cell's own coordinates, where "
            f"the {via1['via']} Metal1 landing of {number(via1['metal1'][0])} by "
            f"{number(via1['metal1'][1])} um lies inside the pin's Metal1 and the "
            f"{via1['via']} Metal2 pad of {number(via1['metal2'][0])} by "
            f"{number(via1['metal2'][1])} um keeps the Metal2 spacing {SPACING} of "
            f"{number(run.template['spacing'])} um from the cell's Metal2 of other nets, "
            f"each in either orientation. The layers and {SPACING} were read from the "
            f"template ({run.template['source']}).")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def glean_report(run):
    cells = sorted(run.cells)
    lines = ["## Tracks", "", read_sentence(run) + f" Each cell was read as the one top cell "
             f"of its own GDS file, and every signal pin must have at least {LIMIT} "
             "on-grid access point.", ""]

    pins = run.pins()
    if pins:
        lines += ["The following table gives the access points of each signal pin.", ""]
        lines += table(["Cell", "Pin", "Access points", "Result"],
                       [(cell, pin, count, "pass" if count >= LIMIT else "fail")
                        for cell, pin, count in pins])
        lines.append("")

    lines += ["The following table gives each cell's GDS file and its pin with the fewest "
              "access points.", ""]
    rows = []
    for cell in cells:
        worst = lowest(run.cells[cell])
        rows.append((cell, run.sources[cell], len(run.cells[cell]),
                     worst[0] if worst else "none", worst[1] if worst else "-"))
    lines += table(["Cell", "GDS file", "Signal pins", "Lowest pin", "Access points"], rows)
    lines.append("")

    under = run.under()
    if under:
        names = ", ".join(f"{cell} {pin}" for cell, pin, _ in under)
        lines.append(f"{len(under)} of {len(pins)} signal pins have no on-grid access point "
                     f"and fail: {names}.")
    else:
        lines.append(f"Every one of the {len(pins)} signal pins meets the limit.")
    return "\n".join(lines) + "\n"


def kit_report(run, kit_path, rows, tracks_path):
    pins, under, unpinned = run.pins(), run.under(), run.unpinned()
    uncounted = run.uncounted()
    lines = ["## Tracks", "", read_sentence(run) + f" Every top cell of the kit's GDS "
             f"({kit_path}) was checked against the limit of {LIMIT} on-grid access point "
             "per signal pin. The kit cells are reported only and gate nothing.", ""]
    lines += ["The following table summarises the kit run.", ""]
    lines += table(["Cells checked", "Cells with no signal pin", "Pins checked",
                    "Pins with no on-grid access point", "Metal2 pins not counted"],
                   [(len(run.cells), len(unpinned), len(pins), len(under), len(uncounted))])
    lines.append("")
    if unpinned:
        lines += [f"The cells with no signal pin are {', '.join(unpinned)}.", ""]
    if uncounted:
        names = ", ".join(f"{cell} {pin}" for cell, pin in uncounted)
        lines += [f"The signal pins labelled on Metal2 only are not counted, because they are "
                  f"reached on Metal2 without a Via1 landing. They are {names}.", ""]
    if under:
        lines += ["The following table lists the kit pins with no on-grid access point.", ""]
        lines += table(["Cell", "Pin", "Access points"], under)
    else:
        lines.append("Every kit signal pin has at least one on-grid access point.")

    lines += ["", "## Platform tracks", "",
              f"The flow platform's track file ({tracks_path}) was compared with the "
              f"technology LEF ({run.tracks['source']}). The platform's y values are used for "
              "the horizontal Metal1 and its x values for the vertical Metal2, because the "
              "LEF's pitch and offset give the tracks of each layer's preferred direction. "
              "The following table gives both.", ""]
    lines += table(["Layer", "Direction", "LEF pitch (um)", "LEF offset (um)",
                    "Platform pitch (um)", "Platform offset (um)"],
                   [(row["layer"], row["direction"], number(row["lef_pitch"]),
                     number(row["lef_offset"]), number(row["platform_pitch"]),
                     number(row["platform_offset"])) for row in rows])
    lines.append("")
    found = differences(rows)
    lines += found or ["The platform agrees with the technology LEF in both layers."]
    return "\n".join(lines) + "\n"


def write(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def print_counts(run):
    for cell in sorted(run.cells):
        found = run.cells[cell]
        for pin in run.upper_only[cell]:
            print(f"{cell} {pin}: labelled on Metal2 only, not counted")
        if not found:
            print(f"{cell}: no Metal1 signal pins")
            continue
        for pin in sorted(found):
            print(f"{cell} {pin}: {points_text(len(found[pin]))}")
        name, count = lowest(found)
        print(f"{cell} lowest: {name}, {points_text(count)}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Count the on-grid Via1 access points of every signal pin.")
    parser.add_argument("gds", nargs="*", help="GDS files that each hold one GLEAN cell")
    parser.add_argument("--template", default="build/template.json")
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--kit", metavar="GDS", help="check every top cell of the kit's GDS "
                        "and report without gating")
    parser.add_argument("--platform-tracks", metavar="PATH",
                        help="the flow platform's make_tracks.tcl (kit mode)")
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)
    if bool(args.kit) == bool(args.gds):
        parser.error("give either GLEAN GDS files or --kit GDS")

    try:
        template = read_template(args.template)
        tracks, via1 = read_lef(args.tech_lef)
        run = Run(template, tracks, via1)
        if args.kit:
            tracks_path = platform_path(args.platform_tracks)
            rows = compare_platform(tracks, flow_platform.read_tracks(tracks_path),
                                    tracks_path)
            read_kit(run, args.kit)
        else:
            read_glean(run, args.gds)
    except (TracksError, flow_platform.PlatformError) as error:
        print(f"tracks: {error}", file=sys.stderr)
        return 1

    if args.kit:
        write(args.report, kit_report(run, args.kit, rows, tracks_path))
        print_counts(run)
        for line in differences(rows):
            print(f"tracks: {line}")
        print(f"tracks: {args.report}, {len(run.cells)} kit cells, {len(run.pins())} pins "
              f"checked, {len(run.under())} with no on-grid access point, "
              f"Metal2 pins not counted: {len(run.uncounted())}")
        return 0

    write(args.report, glean_report(run))
    print_counts(run)
    for cell, pin, _ in run.under():
        print(f"tracks: {cell} {pin} has no on-grid access point, {LIMIT} needed",
              file=sys.stderr)
    print(f"tracks: {args.report}, {len(run.cells)} cells, {len(run.pins())} signal pins, "
          f"{len(run.under())} under the limit")
    return 1 if run.under() else 0


if __name__ == "__main__":
    sys.exit(main())
