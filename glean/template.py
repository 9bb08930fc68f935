# ----------------------------------------------------------------------
# template.py    Row-cell template read from the kit
# ----------------------------------------------------------------------

import argparse
import collections
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

from glean import platform as flow_platform

KIT = "ihp-sg13g2"
STDCELL = "libs.ref/sg13g2_stdcell"
FILES = {
    "stdcell_lef": f"{STDCELL}/lef/sg13g2_stdcell.lef",
    "tech_lef":    f"{STDCELL}/lef/sg13g2_tech.lef",
    "stdcell_gds": f"{STDCELL}/gds/sg13g2_stdcell.gds",
    "rules":       "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "layer_map":   "libs.tech/klayout/tech/sg13g2.lyp",
}
CELL_PREFIX = "sg13g2_"
SITE_NAME   = "CoreSite"
LAYER_NAMES = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell", "Metal1",
               "Via1", "Metal2", "prBoundary")
PURPOSES    = ("drawing", "pin", "text", "boundary")
RULE_KEYS   = ("grid", "Act_a", "Act_b", "Act_c", "Act_d", "Gat_a", "Gat_b", "Gat_c",
               "Gat_d", "Gat_e", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
               "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "V1_a", "V1_b", "V1_c1",
               "Mn_a", "Mn_b", "Mn_c", "Mn_d", "NW_c", "NW_d", "NW_e", "NW_f",
               "pSD_c", "pSD_c1", "pSD_d1", "pSD_i", "pSD_j", "pSD_k")


class TemplateError(Exception):
    """A kit file is missing, unreadable or gives no majority value."""


def um(value):
    return round(float(value), 4)


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def kit_files(pdk_root):
    kit = os.path.join(pdk_root, KIT)
    if not os.path.isdir(kit):
        raise TemplateError(f"no {KIT} kit under the PDK root: {kit} does not exist")
    paths = {key: os.path.join(kit, rel) for key, rel in FILES.items()}
    for key, path in paths.items():
        if not os.path.isfile(path):
            raise TemplateError(f"kit file missing: {path}")
    return paths


# ----------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------

class LefStatement:
    def __init__(self, words, line, header=False):
        self.words = words
        self.line = line
        self.header = header


HEADERS = {"MACRO", "SITE", "LAYER", "VIA", "VIARULE", "PIN", "PORT", "OBS", "END",
           "PROPERTYDEFINITIONS", "UNITS", "NONDEFAULTRULE", "BEGINEXT"}


def lef_statements(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: cannot read ({error})") from None
    statements, pending, start = [], [], None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        if not pending:
            words[0] = words[0].upper()

        # block headers and ends carry no semicolon
        if not pending and words[0] in HEADERS and ";" not in words:
            statements.append(LefStatement(words, number, header=True))
            continue

        if not pending:
            start = number
        for word in words:
            if word == ";":
                statements.append(LefStatement(pending, start))
                pending, start = [], number
            else:
                pending.append(word)
    if pending:
        raise TemplateError(f"{path}:{start}: statement not ended: {' '.join(pending[:6])}")
    return statements


def lef_number(path, statement, index):
    try:
        return um(statement.words[index])
    except (IndexError, ValueError):
        raise TemplateError(f"{path}:{statement.line}: expected a number in "
                            f"'{' '.join(statement.words)}'") from None


def lef_blocks(path):
    """Return SITE, LAYER, VIA and MACRO blocks as lists of statements."""
    blocks, current, name = [], None, None
    for statement in lef_statements(path):
        words = statement.words
        if current is None:
            if statement.header and words[0] in ("SITE", "LAYER", "VIA", "MACRO") and len(words) >= 2:
                current, name = [statement], words[1]
            continue
        current.append(statement)
        if words[0] == "END" and len(words) == 2 and words[1] == name:
            blocks.append((current[0].words[0], name, current))
            current, name = None, None
    if current is not None:
        raise TemplateError(f"{path}:{current[0].line}: {current[0].words[0]} {name} "
                            f"has no END {name}")
    return blocks


def read_site(path):
    for kind, name, statements in lef_blocks(path):
        if kind == "SITE" and name == SITE_NAME:
            for statement in statements:
                if statement.words[0] == "SIZE":
                    if len(statement.words) != 4 or statement.words[2] != "BY":
                        raise TemplateError(f"{path}:{statement.line}: SIZE is not 'W BY H'")
                    return {"name": name,
                            "width": lef_number(path, statement, 1),
                            "height": lef_number(path, statement, 3),
                            "source": path}
            raise TemplateError(f"{path}: SITE {name} has no SIZE")
    raise TemplateError(f"{path}: no SITE {SITE_NAME}")


def read_macro_rails(path, site):
    """Rail rectangles of every macro, taken as the majority over macros."""
    seen = {}
    for kind, name, statements in lef_blocks(path):
        if kind != "MACRO" or not name.startswith(CELL_PREFIX):
            continue
        width, pin, layer, rails = None, None, None, {}
        for statement in statements:
            words = statement.words
            if words[0] == "SIZE":
                width = lef_number(path, statement, 1)
            elif words[0] == "PIN":
                pin = words[1]
            elif words[0] == "END" and len(words) == 2 and words[1] == pin:
                pin = None
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT" and pin in ("VDD", "VSS"):
                box = [lef_number(path, statement, i) for i in range(1, 5)]
                rails.setdefault(pin, []).append((layer, box))
        if width is None:
            raise TemplateError(f"{path}: MACRO {name} has no SIZE")
        if set(rails) != {"VDD", "VSS"}:
            continue
        shape = []
        for pin in ("VSS", "VDD"):
            wide = [(layer, box) for layer, box in rails[pin]
                    if box[0] <= 0 and box[2] >= width]
            if len(wide) != 1:
                shape = None
                break
            layer, box = wide[0]
            shape.append((pin, layer, um(box[3] - box[1]), um((box[1] + box[3]) / 2)))
        seen[name] = tuple(shape) if shape else ("no single full-width rail",)
    value, outliers = majority(seen, "rails", path)
    (_, layer, vss_width, vss_y), (_, vdd_layer, vdd_width, vdd_y) = value
    if layer != vdd_layer or vss_width != vdd_width:
        raise TemplateError(f"{path}: VDD and VSS rails differ in layer or width")
    if um(vdd_y - vss_y) != site["height"]:
        raise TemplateError(f"{path}: rail centres are not one site height apart")
    return {"layer": layer, "width": vss_width, "vss_y": vss_y, "vdd_y": vdd_y,
            "cells": len(seen), "outliers": outliers, "source": path}


def read_tech(path):
    tracks, via1 = {}, None
    for kind, name, statements in lef_blocks(path):
        if kind == "LAYER" and name in ("Metal1", "Metal2"):
            entry = {}
            for statement in statements:
                key = statement.words[0]
                if key == "DIRECTION":
                    entry["direction"] = statement.words[1]
                elif key in ("PITCH", "OFFSET", "WIDTH"):
                    entry[key.lower()] = lef_number(path, statement, 1)
            missing = {"direction", "pitch", "offset", "width"} - set(entry)
            if missing:
                raise TemplateError(f"{path}: LAYER {name} lacks {', '.join(sorted(missing))}")
            tracks[name] = entry
        elif kind == "VIA" and name.startswith("Via1_") and via1 is None:
            layer, shapes = None, {}
            for statement in statements:
                if statement.words[0] == "LAYER":
                    layer = statement.words[1]
                elif statement.words[0] == "RECT":
                    box = [lef_number(path, statement, i) for i in range(1, 5)]
                    size = sorted((um(box[2] - box[0]), um(box[3] - box[1])), reverse=True)
                    shapes[layer] = size
            if {"Metal1", "Via1", "Metal2"} <= set(shapes):
                via1 = {"metal1": shapes["Metal1"], "cut": shapes["Via1"][0],
                        "metal2": shapes["Metal2"], "via": name}
    for layer in ("Metal1", "Metal2"):
        if layer not in tracks:
            raise TemplateError(f"{path}: no LAYER {layer}")
    if via1 is None:
        raise TemplateError(f"{path}: no VIA Via1_* with Metal1, Via1 and Metal2 shapes")
    tracks["source"] = path
    via1["source"] = path
    return tracks, via1


# ----------------------------------------------------------------------
# Layer map and rules
# ----------------------------------------------------------------------

def read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TemplateError(f"{path}: cannot parse the layer map ({error})") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "." not in name:
            continue
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if not match:
            raise TemplateError(f"{path}: layer {name} has an unreadable source '{source}'")
        layer, purpose = name.split(".", 1)
        if layer in LAYER_NAMES and purpose in PURPOSES:
            layers[f"{layer}.{purpose}"] = [int(match.group(1)), int(match.group(2))]
    needed = [f"{name}.drawing" for name in LAYER_NAMES if name != "prBoundary"]
    needed += ["Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text", "prBoundary.boundary"]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise TemplateError(f"{path}: the layer map lacks {', '.join(missing)}")
    layers["source"] = path
    return layers


def read_rules(path):
    try:
        with open(path, encoding="utf-8") as handle:
            rules = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TemplateError(f"{path}: cannot read the rule values ({error})") from None
    if not isinstance(rules, dict):
        raise TemplateError(f"{path}: drc_rules is not a table of rule values")
    missing = [key for key in RULE_KEYS if not isinstance(rules.get(key), (int, float))]
    if missing:
        raise TemplateError(f"{path}: rule values missing: {', '.join(missing)}")
    values = {key: rules[key] for key in rules if isinstance(rules[key], (int, float))}
    values["source"] = path
    return values


# ----------------------------------------------------------------------
# Majority over kit cells
# ----------------------------------------------------------------------

def majority(seen, figure, source):
    """The value more than half the cells share, and the cells that differ."""
    if not seen:
        raise TemplateError(f"{source}: no kit cell gives {figure}")
    counts = collections.Counter(seen.values())
    value, count = counts.most_common(1)[0]
    if 2 * count <= len(seen):
        raise TemplateError(f"{source}: no majority for {figure}: the most shared value "
                            f"{value} is held by {count} of {len(seen)} cells")
    outliers = {name: list(other) if isinstance(other, tuple) else other
                for name, other in sorted(seen.items()) if other != value}
    return value, outliers


# ----------------------------------------------------------------------
# GDS reader
# ----------------------------------------------------------------------

def read_gds(path, layers, site):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise TemplateError(f"{path}: cannot read the GDS ({error})") from None
    dbu = layout.dbu

    def index(name):
        layer, datatype = layers[name]
        return layout.find_layer(layer, datatype)

    def region(cell, name):
        found = index(name)
        if found is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(found)).merged()

    def value(number):
        return um(number * dbu)

    site_width = round(site["width"] / dbu)
    height = round(site["height"] / dbu)
    wells, implants, strips, taps = {}, {}, {}, {}
    for cell in layout.each_cell():
        if not cell.name.startswith(CELL_PREFIX) or cell.parent_cells() > 0:
            continue
        frame = region(cell, "prBoundary.boundary").bbox()
        if frame.empty() or frame.height() != height:
            continue
        left, right = frame.left, frame.right

        wells[cell.name] = tuple(
            (value(box.bottom), value(box.top), value(left - box.left), value(box.right - right))
            for box in sorted(polygon.bbox() for polygon in region(cell, "NWell.drawing").each()))

        implants[cell.name] = tuple(sorted(
            (value(box.bottom), value(box.top), value(left - box.left), value(box.right - right))
            for box in (polygon.bbox() for polygon in region(cell, "pSD.drawing").each())))

        rails = []
        contacts = []
        for centre in (0, height):
            window = db.Region(db.Box(left - site_width, centre - site_width,
                                      right + site_width, centre + site_width))
            active = region(cell, "Activ.drawing") & window
            rails.append(tuple((value(box.left - left), value(box.bottom), value(box.right - right),
                                value(box.top)) for box in (p.bbox() for p in active.each())))
            cuts = region(cell, "Cont.drawing") & db.Region(db.Box(left, centre - 150, right,
                                                                   centre + 150))
            boxes = [polygon.bbox() for polygon in cuts.each()]
            offsets = sorted({(box.center().x - left) % site_width for box in boxes})
            sizes = sorted({(box.width(), box.height()) for box in boxes})
            contacts.append((len(boxes) * site_width == right - left,
                             tuple(value(offset) for offset in offsets),
                             tuple(value(size[0]) for size in sizes)))
        strips[cell.name] = tuple(rails)
        taps[cell.name] = tuple(contacts)

    well, well_outliers = majority(wells, "the NWell band", path)
    if len(well) != 1:
        raise TemplateError(f"{path}: the majority NWell is not one band")
    bottom, top, beyond_left, beyond_right = well[0]
    if beyond_left != beyond_right:
        raise TemplateError(f"{path}: the majority NWell extends unequally past the sides")

    implant, implant_outliers = majority(implants, "the pSD bands", path)
    if len(implant) != 2:
        raise TemplateError(f"{path}: the majority pSD is {len(implant)} bands, two expected")
    if {band[2] for band in implant} | {band[3] for band in implant} != {implant[0][2]}:
        raise TemplateError(f"{path}: the majority pSD bands extend unequally past the sides")

    strip, strip_outliers = majority(strips, "the tie strips", path)
    if any(len(side) != 1 or side[0][0] != 0 or side[0][2] != 0 for side in strip):
        raise TemplateError(f"{path}: the majority tie strips do not span the cell")
    tap, tap_outliers = majority(taps, "the tie contacts", path)
    if any(not side[0] or len(side[1]) != 1 or len(side[2]) != 1 for side in tap) or tap[0] != tap[1]:
        raise TemplateError(f"{path}: the majority tie contacts are not one per site")

    return {
        "nwell": {"bottom": bottom, "top": top, "beyond": beyond_left, "cells": len(wells),
                  "outliers": well_outliers, "source": path},
        "psd": {"bands": [[band[0], band[1]] for band in implant], "beyond": implant[0][2],
                "cells": len(implants), "outliers": implant_outliers, "source": path},
        "taps": {"vss_strip": [strip[0][0][1], strip[0][0][3]],
                 "vdd_strip": [strip[1][0][1], strip[1][0][3]],
                 "contact": tap[0][2][0], "per_site": 1, "site_offset": tap[0][1][0],
                 "cells": len(taps),
                 "outliers": {"strips": strip_outliers, "contacts": tap_outliers},
                 "source": path},
    }


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

def read_platform_tracks(flow_home):
    """The Metal2 tracks of the flow platform's track file, which blocks are given."""
    folder = flow_platform.platform_dir(flow_home)
    path = os.path.join(folder, flow_platform.TRACKS_FILE)
    tracks = flow_platform.read_tracks(path)
    if "Metal2" not in tracks:
        raise TemplateError(f"{path}: no make_tracks line for Metal2")
    metal2 = tracks["Metal2"]
    return {"Metal2": {"pitch": metal2["x_pitch"], "offset": metal2["x_offset"]},
            "source": path}


def read_template(pdk_root, flow_home=None):
    if flow_home is None:
        flow_home = os.environ.get("FLOW_HOME", "")
    try:
        platform = read_platform_tracks(flow_home)
    except flow_platform.PlatformError as error:
        raise TemplateError(str(error)) from None
    paths = kit_files(pdk_root)
    site = read_site(paths["stdcell_lef"])
    rails = read_macro_rails(paths["stdcell_lef"], site)
    tracks, via1 = read_tech(paths["tech_lef"])
    layers = read_layers(paths["layer_map"])
    rules = read_rules(paths["rules"])
    template = {"kit": KIT, "pdk_root": pdk_root, "site": site, "rails": rails,
                "tracks": tracks, "via1": via1, "layers": layers, "rules": rules,
                "platform": platform}
    template.update(read_gds(paths["stdcell_gds"], layers, site))
    return template


def load(path="build/template.json"):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise TemplateError(f"{path}: cannot read the template ({error}); run 'make'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the row-cell template from the kit.")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""))
    parser.add_argument("--out", default="build/template.json")
    parser.add_argument("--inputs", action="store_true",
                        help="print the kit files that the template reads, and read nothing")
    args = parser.parse_args(argv)
    if not args.pdk_root:
        print("template: PDK_ROOT is not set", file=sys.stderr)
        return 1
    if args.inputs:
        inputs = [os.path.join(args.pdk_root, KIT, relative) for relative in FILES.values()]
        inputs.append(os.path.join(args.flow_home, "platforms", flow_platform.PLATFORM,
                                   flow_platform.TRACKS_FILE))
        print(" ".join(inputs))
        return 0
    try:
        template = read_template(args.pdk_root, args.flow_home)
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as handle:
        json.dump(template, handle, indent=1, sort_keys=True)
        handle.write("\n")
    print(f"template: {args.out} from {args.pdk_root}/{KIT}, "
          f"{template['nwell']['cells']} kit cells, "
          f"{len(template['nwell']['outliers'])} NWell and "
          f"{len(template['psd']['outliers'])} pSD outliers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
