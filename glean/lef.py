# ----------------------------------------------------------------------
# lef.py    LEF abstract of a drawn cell from its GDS and description
# ----------------------------------------------------------------------

import argparse
import collections
import os
import re
import sys

import klayout.db as db

from glean import describe
from glean import template as kit_template

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
PIN_ITEM   = re.compile(r"([A-Za-z_][\w\[\]]*):([IOB])")

Schematic = collections.namedtuple("Schematic", "path name ports directions")


class LefError(ValueError):
    """A GDS, schematic or description from which no true abstract can be written."""


# ----------------------------------------------------------------------
# Schematic and description
# ----------------------------------------------------------------------

def read_schematic(path):
    """The .subckt line's ports and their *.PININFO directions."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: cannot read the schematic ({error})") from None

    # continuation lines joined to the line they continue
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    headers = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            headers.append(fields[1:])
    if len(headers) != 1:
        raise LefError(f"{path}: {len(headers)} .subckt lines, one expected")
    if not headers[0]:
        raise LefError(f"{path}: the .subckt line names no cell")
    name, ports = headers[0][0], headers[0][1:]
    twice = sorted({port for port in ports if ports.count(port) > 1})
    if twice:
        raise LefError(f"{path}: the .subckt line lists {', '.join(twice)} twice")

    directions = {}
    for line in lines:
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                match = PIN_ITEM.fullmatch(item)
                if not match:
                    raise LefError(f"{path}: unreadable PININFO item '{item}'")
                if match.group(1) in directions:
                    raise LefError(f"{path}: *.PININFO lists {match.group(1)} twice")
                directions[match.group(1)] = DIRECTIONS[match.group(2)]
    if not directions:
        raise LefError(f"{path}: no *.PININFO line")

    unported = [pin for pin in directions if pin not in ports]
    if unported:
        raise LefError(f"{path}: *.PININFO lists {', '.join(unported)}, "
                       "which the .subckt line lacks")
    undirected = [port for port in ports if port not in directions]
    if undirected:
        raise LefError(f"{path}: *.PININFO gives no direction for {', '.join(undirected)} "
                       "of the .subckt line")
    return Schematic(path, name, ports, directions)


def check_agreement(schematic, description):
    """Fail where the schematic and the description differ in cell, ports or directions."""
    both = f"{schematic.path} and {description.path}"
    if schematic.name != description.name:
        raise LefError(f"{both}: the schematic is of {schematic.name}, "
                       f"the description of {description.name}")

    stated = description.directions()
    only = {"the schematic":   [port for port in schematic.ports if port not in stated],
            "the description": [port for port in stated if port not in schematic.directions]}
    differences = [f"{', '.join(ports)} only in {where}" for where, ports in only.items() if ports]
    if differences:
        raise LefError(f"{both}: the ports differ, {' and '.join(differences)}")

    for port in schematic.ports:
        if schematic.directions[port] != stated[port]:
            raise LefError(f"{both}: the direction of {port} differs "
                           f"({schematic.directions[port]} in the schematic, "
                           f"{stated[port]} in the description)")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

class Abstract:
    """What the LEF says of one cell, read from its GDS."""

    def __init__(self, name, width, height):
        self.name = name
        self.width, self.height = width, height
        self.pins = {}
        self.antenna = {}
        self.obstructions = {}


def layer_index(layout, template, name):
    layer, datatype = template["layers"][name]
    return layout.find_layer(layer, datatype)


def region(layout, cell, template, name):
    index = layer_index(layout, template, name)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def open_top(path):
    """The layout of a GDS and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def read_gds(path, template):
    layout, cell = open_top(path)
    dbu = layout.dbu

    frame = region(layout, cell, template, "prBoundary.boundary").bbox()
    if frame.empty():
        raise LefError(f"{path}: no prBoundary")
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{path}: prBoundary does not start at the origin")
    abstract = Abstract(cell.name, frame.width() * dbu, frame.height() * dbu)

    # pins from labelled pin shapes
    pin_shapes = {"Metal1": region(layout, cell, template, "Metal1.pin"),
                  "Metal2": region(layout, cell, template, "Metal2.pin")}
    metal = {"Metal1": region(layout, cell, template, "Metal1.drawing"),
             "Metal2": region(layout, cell, template, "Metal2.drawing")}
    claimed = {layer: db.Region() for layer in pin_shapes}
    labelled = {}
    for layer in pin_shapes:
        text_index = layer_index(layout, template, f"{layer}.text")
        if text_index is None:
            continue
        for shape in cell.shapes(text_index).each():
            if not shape.is_text():
                continue
            name, point = shape.text_string, shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = pin_shapes[layer].interacting(spot)
            if under.is_empty():
                raise LefError(f"{path}: label {name} on {layer} has no pin shape under it")
            if not (under - metal[layer]).is_empty():
                raise LefError(f"{path}: pin {name} has pin shapes off {layer} drawing")
            labelled.setdefault((name, layer), db.Region())
            labelled[name, layer] += under
    for layer, shapes in pin_shapes.items():
        named = db.Region()
        for (_, other), under in labelled.items():
            if other == layer:
                named += under
        orphan = shapes - named
        if not orphan.is_empty():
            box = orphan.bbox()
            raise LefError(f"{path}: a {layer} pin shape at ({box.left * dbu:.3f}, "
                           f"{box.bottom * dbu:.3f}) has no label")

    # a pin is all the metal of its net that touches its pin shapes
    owner = {}
    for (name, layer), under in sorted(labelled.items()):
        found = metal[layer].interacting(under.merged())
        for polygon in found.each():
            key = (layer, str(polygon))
            if owner.setdefault(key, name) != name:
                box = polygon.bbox()
                raise LefError(f"{path}: pins {owner[key]} and {name} share the {layer} shape "
                               f"at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})")
        abstract.pins.setdefault(name, []).append((layer, found))
        claimed[layer] += found

    # obstructions: every metal that no pin shape covers
    for layer, drawn in metal.items():
        rest = (drawn - claimed[layer]).merged()
        if not rest.is_empty():
            abstract.obstructions[layer] = rest

    abstract.antenna = antenna_areas(layout, cell, template, abstract)
    return abstract


# ----------------------------------------------------------------------
# Antenna areas
# ----------------------------------------------------------------------

def antenna_areas(layout, cell, template, abstract):
    """Gate and diffusion area that each pin's net reaches."""
    dbu2 = layout.dbu ** 2
    poly = region(layout, cell, template, "GatPoly.drawing")
    active = region(layout, cell, template, "Activ.drawing")
    cuts = region(layout, cell, template, "Cont.drawing")
    vias = region(layout, cell, template, "Via1.drawing")
    metal1 = region(layout, cell, template, "Metal1.drawing")
    metal2 = region(layout, cell, template, "Metal2.drawing")
    diffusion = active - poly
    gates = poly & active
    areas = {}
    for name, shapes in abstract.pins.items():
        net1 = db.Region()
        net2 = db.Region()
        for layer, under in shapes:
            if layer == "Metal1":
                net1 += metal1.interacting(under)
            else:
                net2 += metal2.interacting(under)
        net1, net2 = net1.merged(), net2.merged()
        while True:
            grown2 = (metal2.interacting(vias.interacting(net1)) + net2).merged()
            grown1 = (metal1.interacting(vias.interacting(grown2)) + net1).merged()
            if grown1.area() == net1.area() and grown2.area() == net2.area():
                break
            net1, net2 = grown1, grown2
        touching = cuts.interacting(net1)
        gate_poly = poly.interacting(touching)
        gate_area = gates.interacting(gate_poly).area() * dbu2
        diff_area = diffusion.interacting(touching).area() * dbu2
        areas[name] = (round(gate_area, 4), round(diff_area, 4))
    return areas


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def rectangles(found, dbu):
    boxes = []
    for polygon in found.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = piece.bbox()
            boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(boxes)


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def check_layout(abstract, description, source):
    """Fail where the layout's cell, pins or diffusion inputs differ from the description."""
    stated = description.directions()
    unlisted = sorted(name for name in abstract.pins if name not in stated)
    if unlisted:
        raise LefError(f"{source}: the layout has pin {', '.join(unlisted)}, "
                       f"which {description.path} does not list")
    absent = [name for name in stated if name not in abstract.pins]
    if absent:
        raise LefError(f"{source}: the layout has no pin for {', '.join(absent)}")

    both = f"{source} and {description.path}"
    if abstract.name != description.name:
        raise LefError(f"{both}: the layout's top cell is {abstract.name}, "
                       f"the description's cell {description.name}")

    for name in description.names("input"):
        diff_area = abstract.antenna[name][1]
        listed = name in description.diffusion_inputs
        if diff_area > 0 and not listed:
            raise LefError(f"{both}: input {name} reaches {number(diff_area)} um2 of diffusion "
                           "in the layout, but diffusion_inputs does not list it")
        if listed and diff_area == 0:
            raise LefError(f"{both}: diffusion_inputs lists {name}, but in the layout "
                           "it reaches no diffusion")


def write_lef(abstract, description, template, source, dbu=0.001):
    check_layout(abstract, description, source)
    site = template["site"]
    directions, uses = description.directions(), description.uses()
    signal = [name for name in abstract.pins if uses[name] == "signal"]
    rule = "-" * 70
    lines = [f"# {rule}",
             f"# {abstract.name}.lef    generated by glean/lef.py from {source}",
             f"# {rule}",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {abstract.name}",
             f"  CLASS {'CORE' if signal else 'CORE SPACER'} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {abstract.name} 0 0 ;",
             f"  SIZE {number(abstract.width)} BY {number(abstract.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site['name']} ;"]
    order = sorted(abstract.pins, key=lambda name: (uses[name] != "signal", name))
    for name in order:
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {directions[name].upper()} ;")
        lines.append(f"    USE {uses[name].upper()} ;")
        if uses[name] != "signal":
            lines.append("    SHAPE ABUTMENT ;")
        else:
            gate_area, diff_area = abstract.antenna[name]
            if gate_area > 0:
                lines.append("    ANTENNAMODEL OXIDE1 ;")
                lines.append(f"      ANTENNAGATEAREA {number(gate_area)} LAYER Metal1 ;")
            if diff_area > 0:
                lines.append(f"    ANTENNADIFFAREA {number(diff_area)} LAYER Metal1 ;")
        lines.append("    PORT")
        for layer, shapes in abstract.pins[name]:
            lines.append(f"      LAYER {layer} ;")
            for box in rectangles(shapes, dbu):
                lines.append("        RECT " + " ".join(number(v) for v in box) + " ;")
        lines.append("    END")
        lines.append(f"  END {name}")
    if abstract.obstructions:
        lines.append("  OBS")
        for layer, shapes in sorted(abstract.obstructions.items()):
            lines.append(f"    LAYER {layer} ;")
            for box in rectangles(shapes, dbu):
                lines.append("      RECT " + " ".join(number(v) for v in box) + " ;")
        lines.append("  END")
    lines.append(f"END {abstract.name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's LEF abstract from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("description")
    parser.add_argument("out")
    parser.add_argument("--template", default="build/template.json")
    args = parser.parse_args(argv)
    try:
        template = kit_template.load(args.template)
        description = describe.load(args.description)
        check_agreement(read_schematic(args.schematic), description)
        abstract = read_gds(args.gds, template)
        text = write_lef(abstract, description, template, args.gds)
    except (LefError, describe.DescriptionError, kit_template.TemplateError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"lef: {args.out}, {len(abstract.pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
