# ----------------------------------------------------------------------
# test_lef.py    LEF writer against the GDS it reads
# ----------------------------------------------------------------------

import json
import os
import re

import gdstk
import klayout.db as db
import pytest

from glean import describe, generate, lef
from glean.lef import LefError

CELLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")
DRAWN = ["glean_tiehl", "glean_fill_1", "glean_xor2_1"]
RECT  = r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;"


def cell_file(name, extension):
    return os.path.join(CELLS, f"{name}.{extension}")


def cell_module(name):
    return generate.load(os.path.join(CELLS, f"{name}.py"))


# ----------------------------------------------------------------------
# Views built for the module
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def template_file(template, tmp_path_factory):
    path = tmp_path_factory.mktemp("template") / "template.json"
    path.write_text(json.dumps(template))
    return str(path)


@pytest.fixture(scope="module")
def views(template, template_file, tmp_path_factory):
    """Each drawn cell's GDS path and LEF text."""
    folder = tmp_path_factory.mktemp("views")
    built = {}
    for name in DRAWN:
        gds, out = str(folder / f"{name}.gds"), folder / f"{name}.lef"
        cell_module(name).draw(template).write(gds)
        schematic, description = cell_file(name, "spice"), cell_file(name, "toml")
        assert lef.main([gds, schematic, description, str(out), "--template", template_file]) == 0
        built[name] = (gds, out.read_text())
    return built


# ----------------------------------------------------------------------
# Independent readings of GDS and LEF
# ----------------------------------------------------------------------

class Layout:
    """The one top cell of a GDS, read with KLayout."""

    def __init__(self, path, template):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.layers = template["layers"]

    def region(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self):
        index = self.layout.find_layer(*self.layers["Metal1.text"])
        return [(shape.text_string, shape.text.trans.disp)
                for shape in self.top.shapes(index).each() if shape.is_text()]


def lef_pins(text):
    return dict(re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S))


def lef_obstructions(text):
    match = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", text, re.M | re.S)
    return match.group(1) if match else ""


def boxes(body, dbu, layer="Metal1"):
    """The RECTs of one layer in a PIN or OBS body."""
    found = []
    for part in re.split(r"^\s*LAYER\s+", body, flags=re.M)[1:]:
        name, rest = part.split(None, 1)
        if name == layer:
            found += [db.Box(*(round(float(value) / dbu) for value in values))
                      for values in re.findall(RECT, rest)]
    return found


# ----------------------------------------------------------------------
# Abstract against the layout
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", DRAWN)
def test_size_is_boundary(template, views, name):
    gds, text = views[name]
    layout = Layout(gds, template)
    frame = layout.region("prBoundary.boundary").bbox()
    width, height = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M).groups()

    assert (round(float(width) / layout.dbu), round(float(height) / layout.dbu)) == \
        (frame.width(), frame.height())


@pytest.mark.parametrize("name", DRAWN)
def test_pin_names_are_labels(template, views, name):
    gds, text = views[name]

    assert set(lef_pins(text)) == {label for label, _ in Layout(gds, template).labels()}


@pytest.mark.parametrize("name", DRAWN)
def test_pin_is_metal1_touching_its_pin_shapes(template, views, name):
    gds, text = views[name]
    layout = Layout(gds, template)
    pins = lef_pins(text)
    shapes = layout.region("Metal1.pin")
    metal = layout.region("Metal1.drawing")

    for label, point in layout.labels():
        under = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1,
                                                    point.x + 1, point.y + 1)))
        found = db.Region()
        for box in boxes(pins[label], layout.dbu):
            found.insert(box)
        touching = metal.interacting(under)
        assert not found.is_empty(), f"pin {label} has no RECT"
        assert (found - touching).is_empty(), f"pin {label} reaches past its net's Metal1"
        assert (touching - found).is_empty(), f"Metal1 touching pin {label} is not in the PIN"


@pytest.mark.parametrize("name", DRAWN)
def test_no_obstruction_touches_a_pin(template, views, name):
    gds, text = views[name]
    layout = Layout(gds, template)
    obstructions, pins = db.Region(), db.Region()
    for box in boxes(lef_obstructions(text), layout.dbu):
        obstructions.insert(box)
    for body in lef_pins(text).values():
        for box in boxes(body, layout.dbu):
            pins.insert(box)

    assert obstructions.merged().interacting(pins.merged()).is_empty()


@pytest.mark.parametrize("name", DRAWN)
def test_pins_and_obstructions_cover_metal1(template, views, name):
    gds, text = views[name]
    layout = Layout(gds, template)
    covered = db.Region()
    for body in [*lef_pins(text).values(), lef_obstructions(text)]:
        for box in boxes(body, layout.dbu):
            covered.insert(box)
    metal = layout.region("Metal1.drawing")

    assert (metal - covered).is_empty()
    assert (covered - metal).is_empty()


@pytest.mark.parametrize("pin, drain, gate", [("H", "P_WIDTH", "N_WIDTH"),
                                              ("L", "N_WIDTH", "P_WIDTH")])
def test_antenna_areas(rules, views, pin, drain, gate):
    device = cell_module("glean_tiehl")
    body = lef_pins(views["glean_tiehl"][1])[pin]
    contacted_end = max(rules.Act_c, rules.Cnt_f + rules.Cnt_a + rules.Cnt_c)

    # drain and gate areas in um2
    diffusion = getattr(device, drain) * contacted_end / 1e6
    gate_area = getattr(device, gate) * device.LENGTH / 1e6

    assert float(re.search(r"ANTENNADIFFAREA\s+(\S+)", body).group(1)) == round(diffusion, 4)
    assert float(re.search(r"ANTENNAGATEAREA\s+(\S+)", body).group(1)) == round(gate_area, 4)


def bridge_gds(path, template, active=((1.1, 0.45), (1.6, 0.9))):
    """Pin A on Metal1, bridged by Metal2 to a contact over the given Activ, or over none."""
    layers = template["layers"]
    library = gdstk.Library()
    cell = library.new_cell("glean_bridge")
    shapes = [("prBoundary.boundary", (0, 0), (1.92, 3.78)),
              ("Metal1.drawing", (0.4, 1.0), (0.7, 2.0)),
              ("Metal1.pin", (0.4, 1.0), (0.7, 2.0)),
              ("Via1.drawing", (0.455, 1.805), (0.645, 1.995)),
              ("Metal2.drawing", (0.40, 1.75), (1.50, 2.05)),
              ("Via1.drawing", (1.255, 1.805), (1.445, 1.995)),
              ("Metal1.drawing", (1.2, 0.5), (1.5, 2.0)),
              ("Cont.drawing", (1.27, 0.6), (1.43, 0.76)),
              ("Activ.drawing", (0.1, 3.0), (0.3, 3.3))]
    if active is not None:
        shapes.append(("Activ.drawing", *active))
    for name, low, high in shapes:
        cell.add(gdstk.rectangle(low, high, *layers[name]))
    layer, texttype = layers["Metal1.text"]
    cell.add(gdstk.Label("A", (0.5, 1.5), layer=layer, texttype=texttype))
    library.write_gds(path)
    return str(path)


def test_antenna_area_through_metal2(template, tmp_path):
    path = bridge_gds(tmp_path / "bridge.gds", template)

    abstract = lef.read_gds(path, template)
    assert abstract.antenna["A"] == (0, round(0.5 * 0.45, 4))


def two_pins_gds(path, template, gap):
    """Pins A and B on two Metal1 wires gap nm apart, each with its pin shape and label,
    and a Metal1 strap of A beside its pin shape."""
    layers = template["layers"]
    library = gdstk.Library()
    cell = library.new_cell("glean_pair")
    b_left = 1.0 + gap / 1000
    shapes = [("prBoundary.boundary", (0, 0), (1.92, 3.78)),
              ("Metal1.drawing", (0.2, 1.5), (1.0, 1.71)),
              ("Metal1.pin", (0.2, 1.5), (0.6, 1.71)),
              ("Metal1.drawing", (0.2, 1.71), (0.36, 2.6)),
              ("Metal1.drawing", (b_left, 1.5), (1.7, 1.71)),
              ("Metal1.pin", (1.3, 1.5), (1.7, 1.71))]
    for name, low, high in shapes:
        cell.add(gdstk.rectangle(low, high, *layers[name]))
    layer, texttype = layers["Metal1.text"]
    cell.add(gdstk.Label("A", (0.4, 1.6), layer=layer, texttype=texttype))
    cell.add(gdstk.Label("B", (1.5, 1.6), layer=layer, texttype=texttype))
    library.write_gds(path)
    return str(path)


def test_pin_takes_its_strap_and_leaves_the_other_pin(template, tmp_path):
    abstract = lef.read_gds(two_pins_gds(tmp_path / "pair.gds", template, 180), template)
    (layer, found), = abstract.pins["A"]

    # the strap beside A's pin shape joins A, and B's wire stays B's
    assert layer == "Metal1"
    assert found.area() == round((0.8 * 0.21 + 0.16 * 0.89) * 1e6)
    assert "Metal1" not in abstract.obstructions


def test_two_pins_on_one_metal1_shape_fail(template, tmp_path):
    path = two_pins_gds(tmp_path / "pair.gds", template, 0)

    with pytest.raises(LefError, match="pins A and B share the Metal1 shape"):
        lef.read_gds(path, template)


# ----------------------------------------------------------------------
# Faulty layouts and schematics
# ----------------------------------------------------------------------

def broken_gds(path, template, pin=True, label=True):
    """Two sites with one Metal1 strap, its pin shape and its label optional."""
    layers = template["layers"]
    width, height = 2 * template["site"]["width"], template["site"]["height"]
    library = gdstk.Library()
    cell = library.new_cell("glean_broken")
    cell.add(gdstk.rectangle((0, 0), (width, height), *layers["prBoundary.boundary"]))
    cell.add(gdstk.rectangle((0.4, 1), (0.56, 2), *layers["Metal1.drawing"]))
    if pin:
        cell.add(gdstk.rectangle((0.4, 1), (0.56, 2), *layers["Metal1.pin"]))
    if label:
        layer, texttype = layers["Metal1.text"]
        cell.add(gdstk.Label("A", (0.48, 1.5), layer=layer, texttype=texttype))
    library.write_gds(path)
    return str(path)


def test_label_without_pin_shape(template, tmp_path):
    path = broken_gds(tmp_path / "broken.gds", template, pin=False)

    with pytest.raises(LefError) as caught:
        lef.read_gds(path, template)
    assert str(caught.value) == f"{path}: label A on Metal1 has no pin shape under it"


def test_pin_shape_without_label(template, tmp_path):
    path = broken_gds(tmp_path / "broken.gds", template, label=False)

    with pytest.raises(LefError) as caught:
        lef.read_gds(path, template)
    assert str(caught.value).startswith(f"{path}: a Metal1 pin shape at (0.400, 1.000)")
    assert str(caught.value).endswith("has no label")


def run_main(arguments, capsys):
    """The exit code and the one line main writes on stderr."""
    code = lef.main(arguments)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == (code != 0)
    return code, "".join(lines)


def test_schematic_without_pininfo(views, template_file, case, tmp_path, capsys):
    schematic, out = case("no_pininfo.spice"), tmp_path / "out.lef"
    arguments = [views["glean_fill_1"][0], schematic, cell_file("glean_fill_1", "toml"), str(out),
                 "--template", template_file]

    assert run_main(arguments, capsys) == (1, f"lef: {schematic}: no *.PININFO line")
    assert not out.exists()


def test_schematic_pin_missing_from_layout(views, template_file, case, tmp_path, capsys):
    gds, out = views["glean_fill_1"][0], tmp_path / "out.lef"
    arguments = [gds, case("extra_pin.spice"), case("extra_pin.toml"), str(out),
                 "--template", template_file]

    assert run_main(arguments, capsys) == (1, f"lef: {gds}: the layout has no pin for A")
    assert not out.exists()


def test_missing_gds(template_file, tmp_path, capsys):
    gds, out = tmp_path / "absent.gds", tmp_path / "out.lef"
    arguments = [str(gds), cell_file("glean_fill_1", "spice"), cell_file("glean_fill_1", "toml"),
                 str(out), "--template", template_file]

    code, line = run_main(arguments, capsys)
    assert code == 1
    assert line.startswith(f"lef: {gds}: cannot read the GDS")
    assert not out.exists()


def test_schematic_not_utf8(views, template_file, tmp_path, capsys):
    schematic, out = tmp_path / "latin.spice", tmp_path / "out.lef"
    schematic.write_bytes(b"* glean_fill_1: 0.48 \xb5m filler\n*.PININFO VDD:B VSS:B\n")
    arguments = [views["glean_fill_1"][0], str(schematic), cell_file("glean_fill_1", "toml"),
                 str(out), "--template", template_file]

    code, line = run_main(arguments, capsys)
    assert code == 1
    assert line.startswith(f"lef: {schematic}: ")


def test_missing_description(views, template_file, tmp_path, capsys):
    description, out = tmp_path / "absent.toml", tmp_path / "out.lef"
    arguments = [views["glean_fill_1"][0], cell_file("glean_fill_1", "spice"), str(description),
                 str(out), "--template", template_file]

    code, line = run_main(arguments, capsys)
    assert code == 1
    assert line.startswith(f"lef: {description}: cannot read the description")
    assert not out.exists()


# ----------------------------------------------------------------------
# Schematic, description and layout faults
# ----------------------------------------------------------------------

# layout, schematic, description and the one error line; a file is a cell's
# own (cell:) or a case (case:)
FAULTS = {
    "subckt_lacks_pin":
        ("glean_tiehl", "case:subckt_lacks_pin.spice", "cell:glean_tiehl.toml",
         "{schematic}: *.PININFO lists L, which the .subckt line lacks"),
    "pin_without_direction":
        ("glean_tiehl", "case:pin_without_direction.spice", "cell:glean_tiehl.toml",
         "{schematic}: *.PININFO gives no direction for L of the .subckt line"),
    "port_only_in_description":
        ("glean_fill_1", "cell:glean_fill_1.spice", "case:extra_pin.toml",
         "{schematic} and {description}: the ports differ, A only in the description"),
    "port_only_in_schematic":
        ("glean_fill_1", "case:extra_pin.spice", "cell:glean_fill_1.toml",
         "{schematic} and {description}: the ports differ, A only in the schematic"),
    "direction_differs":
        ("glean_fill_1", "cell:glean_fill_1.spice", "case:fill_vdd_input.toml",
         "{schematic} and {description}: the direction of VDD differs "
         "(inout in the schematic, input in the description)"),
    "schematic_of_other_cell":
        ("glean_fill_1", "cell:glean_fill_1.spice", "cell:glean_decap_4.toml",
         "{schematic} and {description}: the schematic is of glean_fill_1, "
         "the description of glean_decap_4"),
    "layout_of_other_cell":
        ("glean_fill_1", "cell:glean_decap_4.spice", "cell:glean_decap_4.toml",
         "{gds} and {description}: the layout's top cell is glean_fill_1, "
         "the description's cell glean_decap_4"),
    "layout_pin_not_described":
        ("glean_tiehl", "cell:glean_fill_1.spice", "cell:glean_fill_1.toml",
         "{gds}: the layout has pin H, L, which {description} does not list"),
    "no_subckt":
        ("glean_fill_1", "case:no_subckt.spice", "cell:glean_fill_1.toml",
         "{schematic}: 0 .subckt lines, one expected"),
    "two_subckts":
        ("glean_fill_1", "case:two_subckts.spice", "cell:glean_fill_1.toml",
         "{schematic}: 2 .subckt lines, one expected"),
    "subckt_unnamed":
        ("glean_fill_1", "case:subckt_unnamed.spice", "cell:glean_fill_1.toml",
         "{schematic}: the .subckt line names no cell"),
    "subckt_port_twice":
        ("glean_fill_1", "case:subckt_port_twice.spice", "cell:glean_fill_1.toml",
         "{schematic}: the .subckt line lists VDD twice"),
    "pininfo_twice":
        ("glean_fill_1", "case:pininfo_twice.spice", "cell:glean_fill_1.toml",
         "{schematic}: *.PININFO lists VDD twice"),
}


def source(reference, case):
    folder, name = reference.split(":")
    return cell_file(*name.split(".")) if folder == "cell" else case(name)


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_names_its_file(views, template_file, case, tmp_path, capsys, fault):
    layout, schematic, description, message = FAULTS[fault]
    files = {"gds": views[layout][0],
             "schematic": source(schematic, case),
             "description": source(description, case)}
    out = tmp_path / "out.lef"
    arguments = [files["gds"], files["schematic"], files["description"], str(out),
                 "--template", template_file]

    assert run_main(arguments, capsys) == (1, "lef: " + message.format(**files))
    assert not out.exists()


def test_ports_differ_on_both_sides():
    schematic = lef.Schematic("x.spice", "glean_x", ["A", "VDD"], {"A": "input", "VDD": "inout"})
    description = describe.Description("x.toml", "glean_x", "Cell with an input.",
                                       [describe.Port("B", "input", "signal"),
                                        describe.Port("VDD", "inout", "power")], {}, [])

    with pytest.raises(LefError) as caught:
        lef.check_agreement(schematic, description)
    assert str(caught.value) == ("x.spice and x.toml: the ports differ, "
                                 "A only in the schematic and B only in the description")


def test_continued_subckt_line(case):
    schematic = lef.read_schematic(case("continued_subckt.spice"))

    assert schematic.ports == ["H", "L", "VDD", "VSS"]
    assert schematic.directions == {"H": "output", "L": "output", "VDD": "inout", "VSS": "inout"}


# ----------------------------------------------------------------------
# Diffusion inputs of the description against the layout
# ----------------------------------------------------------------------

def test_listed_diffusion_input_written(template, template_file, case, tmp_path, capsys):
    gds, out = bridge_gds(tmp_path / "bridge.gds", template), tmp_path / "out.lef"
    arguments = [gds, case("bridge.spice"), case("bridge.toml"), str(out),
                 "--template", template_file]

    assert run_main(arguments, capsys) == (0, "")
    assert "ANTENNADIFFAREA 0.225 LAYER Metal1 ;" in lef_pins(out.read_text())["A"]


# Activ under the bridge's contact, description, and the error after the two paths; the
# least Activ lies inside the contact and gives the least area the LEF states
DIFFUSION_FAULTS = {
    "unlisted":
        (((1.1, 0.45), (1.6, 0.9)), "bridge_unlisted.toml",
         "input A reaches 0.225 um2 of diffusion in the layout, "
         "but diffusion_inputs does not list it"),
    "unlisted_least":
        (((1.30, 0.65), (1.31, 0.66)), "bridge_unlisted.toml",
         "input A reaches 0.0001 um2 of diffusion in the layout, "
         "but diffusion_inputs does not list it"),
    "listed_without":
        (None, "bridge.toml",
         "diffusion_inputs lists A, but in the layout it reaches no diffusion"),
}


@pytest.mark.parametrize("fault", DIFFUSION_FAULTS)
def test_diffusion_fault(template, template_file, case, tmp_path, capsys, fault):
    active, description, message = DIFFUSION_FAULTS[fault]
    gds, out = bridge_gds(tmp_path / "bridge.gds", template, active), tmp_path / "out.lef"
    description = case(description)
    arguments = [gds, case("bridge.spice"), description, str(out), "--template", template_file]

    assert run_main(arguments, capsys) == (1, f"lef: {gds} and {description}: {message}")
    assert not out.exists()
