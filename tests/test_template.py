# ----------------------------------------------------------------------
# test_template.py    Template reader against the kit files
# ----------------------------------------------------------------------

import collections
import json
import os
import re
import shutil

import gdstk
import klayout.db as db
import pytest

from glean import template as kit_template
from glean.template import TemplateError


# ----------------------------------------------------------------------
# Independent readings of the kit
# ----------------------------------------------------------------------

def read_text(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def lef_block(text, header, name):
    match = re.search(rf"^\s*{header}\s+{name}\b[^;\n]*$(.*?)^\s*END\s+{name}\s*$",
                      text, re.M | re.S | re.I)
    assert match, f"no {header} {name} block"
    return match.group(1)


def lef_rects(text):
    return [tuple(float(value) for value in match)
            for match in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", text)]


def site_size(kit):
    body = lef_block(read_text(kit["stdcell_lef"]), "SITE", "CoreSite")
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body).groups()
    return float(width), float(height)


def lyp_layer(kit, name):
    pattern = rf"<name>{re.escape(name)}</name>\s*<source>(\d+)/(\d+)"
    match = re.search(pattern, read_text(kit["layer_map"]))
    assert match, f"no {name} in the layer map"
    return int(match.group(1)), int(match.group(2))


def most_common(values):
    return collections.Counter(values).most_common(1)[0][0]


@pytest.fixture(scope="module")
def row_cells(kit):
    """Top kit cells one site high, with their merged layers."""
    layout = db.Layout()
    layout.read(kit["stdcell_gds"])
    _, height = site_size(kit)

    def region(cell, name):
        index = layout.find_layer(*lyp_layer(kit, name))
        assert index is not None, f"no {name} in {kit['stdcell_gds']}"
        return db.Region(cell.begin_shapes_rec(index)).merged()

    cells = {}
    for cell in layout.top_cells():
        if not cell.name.startswith("sg13g2_"):
            continue
        frame = region(cell, "prBoundary.boundary").bbox()
        if frame.empty() or round(frame.height() * layout.dbu, 4) != height:
            continue
        cells[cell.name] = (frame, {name: region(cell, name) for name in
                                    ("NWell.drawing", "pSD.drawing", "Activ.drawing",
                                     "Cont.drawing")})
    return layout.dbu, cells


# ----------------------------------------------------------------------
# Figures from the LEF files
# ----------------------------------------------------------------------

def test_site_size(template, kit):
    width, height = site_size(kit)

    assert template["site"]["name"] == "CoreSite"
    assert (template["site"]["width"], template["site"]["height"]) == (width, height)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_track_direction_pitch_offset(template, kit, layer):
    body = lef_block(read_text(kit["tech_lef"]), "LAYER", layer)
    expected = {key: re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M).group(1)
                for key in ("DIRECTION", "PITCH", "OFFSET")}

    tracks = template["tracks"][layer]
    assert tracks["direction"] == expected["DIRECTION"]
    assert tracks["pitch"] == float(expected["PITCH"])
    assert tracks["offset"] == float(expected["OFFSET"])


def test_via1_metal1_landing(template, kit):
    match = re.search(r"^\s*VIA\s+(Via1_\w+)[^;\n]*$(.*?)^\s*END\s+\1\s*$",
                      read_text(kit["tech_lef"]), re.M | re.S | re.I)
    name, body = match.groups()
    x0, y0, x1, y1 = lef_rects(re.search(r"LAYER\s+Metal1\s*;(.*?)LAYER", body, re.S).group(1))[0]

    assert template["via1"]["via"] == name
    assert template["via1"]["metal1"] == sorted([round(x1 - x0, 4), round(y1 - y0, 4)],
                                                reverse=True)


def test_rails_most_common_over_macros(template, kit):
    shapes = []
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$",
                             read_text(kit["stdcell_lef"]), re.M | re.S):
        body = match.group(2)
        width = float(re.search(r"SIZE\s+(\S+)\s+BY", body).group(1))
        rails = []
        for net in ("VSS", "VDD"):
            pin = lef_block(body, "PIN", net)
            rails.append(tuple((y0, y1) for x0, y0, x1, y1 in lef_rects(pin)
                               if x0 <= 0 and x1 >= width))
        shapes.append(tuple(rails))
    ((vss_bottom, vss_top),), ((vdd_bottom, vdd_top),) = most_common(shapes)

    rails = template["rails"]
    assert rails["layer"] == "Metal1"
    assert rails["width"] == round(vss_top - vss_bottom, 4) == round(vdd_top - vdd_bottom, 4)
    assert rails["vss_y"] == round((vss_bottom + vss_top) / 2, 4)
    assert rails["vdd_y"] == round((vdd_bottom + vdd_top) / 2, 4)
    assert rails["cells"] == len(shapes)


# ----------------------------------------------------------------------
# Figures from the GDS
# ----------------------------------------------------------------------

def nwell_bands(row_cells):
    _, cells = row_cells
    return {name: tuple(sorted((box.bottom, box.top, frame.left - box.left, box.right - frame.right)
                               for box in (polygon.bbox() for polygon in
                                           layers["NWell.drawing"].each())))
            for name, (frame, layers) in cells.items()}


def test_nwell_band_most_common(template, row_cells):
    dbu, cells = row_cells
    ((bottom, top, left, right),) = most_common(nwell_bands(row_cells).values())

    well = template["nwell"]
    assert (well["bottom"], well["top"]) == (round(bottom * dbu, 4), round(top * dbu, 4))
    assert well["beyond"] == round(left * dbu, 4) == round(right * dbu, 4)
    assert well["cells"] == len(cells)


def test_nwell_outlier_listed(template, row_cells):
    dbu, _ = row_cells
    ((bottom, *_),) = nwell_bands(row_cells)["sg13g2_dfrbpq_1"]

    outlier = template["nwell"]["outliers"]["sg13g2_dfrbpq_1"]
    assert outlier[0][0] == round(bottom * dbu, 4)
    assert outlier[0][0] != template["nwell"]["bottom"]


def test_psd_bands_most_common(template, row_cells):
    dbu, cells = row_cells
    bands = most_common(
        tuple(sorted((box.bottom, box.top, frame.left - box.left, box.right - frame.right)
                     for box in (polygon.bbox() for polygon in layers["pSD.drawing"].each())))
        for frame, layers in cells.values())

    psd = template["psd"]
    assert psd["bands"] == [[round(bottom * dbu, 4), round(top * dbu, 4)]
                            for bottom, top, _, _ in bands]
    assert {psd["beyond"]} == {round(band[side] * dbu, 4) for band in bands for side in (2, 3)}


def test_tie_strips_most_common(template, row_cells):
    dbu, cells = row_cells
    strips = []
    for frame, layers in cells.values():
        strips.append(tuple(
            tuple((box.bottom, box.top) for box in (polygon.bbox() for polygon in
                                                    layers["Activ.drawing"].each())
                  if box.left <= frame.left and box.right >= frame.right
                  and box.bottom <= centre <= box.top)
            for centre in (frame.bottom, frame.top)))
    ((vss_strip,), (vdd_strip,)) = most_common(strips)

    taps = template["taps"]
    assert taps["vss_strip"] == [round(value * dbu, 4) for value in vss_strip]
    assert taps["vdd_strip"] == [round(value * dbu, 4) for value in vdd_strip]


def test_tie_contact_per_site_at_centre(template, kit, row_cells):
    dbu, cells = row_cells
    site = round(site_size(kit)[0] / dbu)
    placements, sizes = [], []
    for frame, layers in cells.values():
        placement = []
        for centre in (frame.bottom, frame.top):
            cuts = [polygon.bbox() for polygon in layers["Cont.drawing"].each()
                    if polygon.bbox().center().y == centre]
            sizes.extend(cut.width() for cut in cuts)
            placement.append((len(cuts) * site == frame.width(),
                              tuple(sorted({(cut.center().x - frame.left) % site
                                            for cut in cuts}))))
        placements.append(tuple(placement))
    below, above = most_common(placements)
    one_per_site, (offset,) = below

    taps = template["taps"]
    assert below == above
    assert one_per_site
    assert offset * 2 == site
    assert taps["per_site"] == 1
    assert taps["site_offset"] == round(offset * dbu, 4)
    assert taps["contact"] == round(most_common(sizes) * dbu, 4)


# ----------------------------------------------------------------------
# Figures from the layer map and the rule file
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["Activ.drawing", "Metal1.pin", "Metal1.text",
                                  "prBoundary.boundary"])
def test_layer_numbers(template, kit, name):
    assert template["layers"][name] == list(lyp_layer(kit, name))


@pytest.mark.parametrize("key", ["Gat_a", "Cnt_a", "M1_b"])
def test_rule_values(template, kit, key):
    with open(kit["rules"], encoding="utf-8") as handle:
        assert template["rules"][key] == json.load(handle)["drc_rules"][key]


@pytest.mark.parametrize("figure", ["site", "rails", "tracks", "via1", "layers", "rules",
                                    "nwell", "psd", "taps"])
def test_figure_names_its_kit_file(template, kit, figure):
    source = template[figure]["source"]

    assert os.path.isfile(source)
    assert os.path.realpath(source) in {os.path.realpath(path) for path in kit.values()}


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def kit_copy(root, pdk_root, kit, replace):
    """A kit tree under root with copies of the kit files, some replaced."""
    copies = {}
    for key, path in kit.items():
        copies[key] = root / os.path.relpath(path, pdk_root)
        copies[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(replace.get(key, path), copies[key])
    return copies


def test_main_writes_template(template, pdk_root, tmp_path, capsys):
    out = tmp_path / "template.json"

    assert kit_template.main(["--pdk-root", pdk_root, "--out", str(out)]) == 0
    assert capsys.readouterr().err == ""
    assert json.loads(out.read_text())["site"] == template["site"]


def test_main_without_kit(tmp_path, capsys):
    root = tmp_path / "nokit"
    out = tmp_path / "template.json"

    assert kit_template.main(["--pdk-root", str(root), "--out", str(out)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert str(root) in lines[0]
    assert not out.exists()


def test_main_with_missing_kit_file(pdk_root, kit, tmp_path, capsys):
    root = tmp_path / "empty"
    (root / "ihp-sg13g2").mkdir(parents=True)
    expected = {str(root / os.path.relpath(path, pdk_root)) for path in kit.values()}

    assert kit_template.main(["--pdk-root", str(root), "--out", str(tmp_path / "template.json")]) == 1
    (line,) = capsys.readouterr().err.splitlines()
    assert "kit file missing" in line
    assert any(path in line for path in expected)


def test_main_with_truncated_rules(pdk_root, kit, case, tmp_path, capsys):
    root = tmp_path / "damaged"
    copies = kit_copy(root, pdk_root, kit, {"rules": case("truncated_rules.json")})

    assert kit_template.main(["--pdk-root", str(root), "--out", str(tmp_path / "template.json")]) == 1
    (line,) = capsys.readouterr().err.splitlines()
    assert str(copies["rules"]) in line
    assert "cannot read the rule values" in line


# ----------------------------------------------------------------------
# Damaged LEF
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("macro_no_end.lef",    "MACRO glean_open has no END glean_open"),
    ("size_not_number.lef", "expected a number in 'SIZE 0.5 BY tall'"),
])
def test_lef_damaged_site_file(case, name, message):
    path = case(name)

    with pytest.raises(TemplateError) as caught:
        kit_template.read_site(path)
    assert str(caught.value).startswith(path)
    assert message in str(caught.value)


def test_lef_statement_not_ended(case):
    path = case("statement_not_ended.lef")
    lines = read_text(path).splitlines()
    start = next(number for number, line in enumerate(lines, 1) if "FOREIGN" in line)

    with pytest.raises(TemplateError) as caught:
        kit_template.lef_statements(path)
    assert str(caught.value).startswith(f"{path}:{start}: statement not ended")


# ----------------------------------------------------------------------
# Damaged rule file
# ----------------------------------------------------------------------

def test_rules_truncated(case):
    path = case("truncated_rules.json")

    with pytest.raises(TemplateError) as caught:
        kit_template.read_rules(path)
    assert str(caught.value).startswith(f"{path}: cannot read the rule values")


def test_rules_missing_key(kit, tmp_path):
    with open(kit["rules"], encoding="utf-8") as handle:
        values = json.load(handle)
    del values["drc_rules"]["Cnt_f"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(values))

    with pytest.raises(TemplateError) as caught:
        kit_template.read_rules(str(path))
    assert str(caught.value) == f"{path}: rule values missing: Cnt_f"


def test_rules_not_an_object(case):
    path = case("rules_not_object.json")

    with pytest.raises(TemplateError) as caught:
        kit_template.read_rules(path)
    assert str(caught.value).startswith(path)


# ----------------------------------------------------------------------
# Majority
# ----------------------------------------------------------------------

@pytest.mark.parametrize("seen, message", [
    ({"a": 1, "b": 2},                               "no majority for the figure"),
    ({"a": 1, "b": 1, "c": 2, "d": 2, "e": 3},       "no majority for the figure"),
    ({"a": 1, "b": 1, "c": 2, "d": 3},               "no majority for the figure"),
    ({},                                             "no kit cell gives the figure"),
])
def test_majority_refused(seen, message):
    with pytest.raises(TemplateError) as caught:
        kit_template.majority(seen, "the figure", "kit.lef")
    assert str(caught.value).startswith(f"kit.lef: {message}")


def test_majority_two_of_three():
    assert kit_template.majority({"a": 1, "b": 2, "c": 1}, "the figure", "kit.lef") == \
        (1, {"b": 2})


def test_majority_independent_of_order():
    forward = {"a": (1, 2), "b": (1, 2), "c": (3, 4)}
    backward = dict(reversed(list(forward.items())))

    assert kit_template.majority(forward, "the figure", "kit.lef") == \
        kit_template.majority(backward, "the figure", "kit.lef") == ((1, 2), {"c": [3, 4]})


# ----------------------------------------------------------------------
# GDS reader on small made-up libraries
# ----------------------------------------------------------------------

def row_library(path, template, bottoms, implant=True):
    """One-site cells that differ only in their NWell bottom."""
    layers = template["layers"]
    width, height = template["site"]["width"], template["site"]["height"]
    library = gdstk.Library()
    for name, bottom in zip(("sg13g2_first", "sg13g2_second", "sg13g2_third"), bottoms):
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (width, height), *layers["prBoundary.boundary"]))
        cell.add(gdstk.rectangle((-0.24, bottom), (width + 0.24, height + 0.39),
                                 *layers["NWell.drawing"]))
        if implant:
            cell.add(gdstk.rectangle((-0.07, -0.18), (width + 0.07, 0.18), *layers["pSD.drawing"]))
    library.write_gds(path)
    return str(path)


def test_gds_nwell_without_majority(template, tmp_path):
    path = row_library(tmp_path / "cells.gds", template, (1.70, 1.75, 1.80))

    with pytest.raises(TemplateError) as caught:
        kit_template.read_gds(path, template["layers"], template["site"])
    assert str(caught.value).startswith(f"{path}: no majority for the NWell band")


def test_gds_without_psd(template, tmp_path):
    path = row_library(tmp_path / "cells.gds", template, (1.75, 1.75, 1.80), implant=False)

    with pytest.raises(TemplateError) as caught:
        kit_template.read_gds(path, template["layers"], template["site"])
    assert str(caught.value).startswith(path)


def test_gds_not_a_stream(template, tmp_path):
    path = tmp_path / "cells.gds"
    path.write_text("not a stream file\n")

    with pytest.raises(TemplateError) as caught:
        kit_template.read_gds(str(path), template["layers"], template["site"])
    assert str(caught.value).startswith(f"{path}: cannot read the GDS")


# ----------------------------------------------------------------------
# The flow platform's Metal2 grid
# ----------------------------------------------------------------------

def test_platform_metal2_pitch_with_its_file(template):
    platform = template["platform"]

    assert platform["Metal2"] == {"pitch": 0.42, "offset": 0.0}
    assert platform["source"].endswith("platforms/ihp-sg13g2/make_tracks.tcl")


def test_inputs_list_the_platform_track_file(pdk_root, capsys, tmp_path):
    assert kit_template.main(["--pdk-root", pdk_root, "--flow-home", str(tmp_path),
                              "--inputs"]) == 0
    assert str(tmp_path / "platforms" / "ihp-sg13g2" / "make_tracks.tcl") in \
        capsys.readouterr().out.split()


def test_main_without_platform(pdk_root, tmp_path, capsys):
    out = tmp_path / "template.json"

    assert kit_template.main(["--pdk-root", pdk_root, "--flow-home", str(tmp_path / "noflow"),
                              "--out", str(out)]) == 1
    assert str(tmp_path / "noflow") in capsys.readouterr().err
    assert not out.exists()
