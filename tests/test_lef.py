# ----------------------------------------------------------------------
# test_lef.py    LEF writer against the GDS it reads
# ----------------------------------------------------------------------

import importlib.util
import json
import os
import re

import gdstk
import klayout.db as db
import pytest

from glean import lef
from glean.lef import LefError

CELLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")
DRAWN = ["glean_tiehl", "glean_fill_1"]
RECT  = r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;"


def cell_module(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(CELLS, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
        schematic = os.path.join(CELLS, f"{name}.spice")
        assert lef.main([gds, schematic, str(out), "--template", template_file]) == 0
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


def boxes(body, dbu):
    return [db.Box(*(round(float(value) / dbu) for value in values))
            for values in re.findall(RECT, body)]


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
def test_pin_rects_within_labelled_shapes(template, views, name):
    gds, text = views[name]
    layout = Layout(gds, template)
    pins = lef_pins(text)
    shapes = layout.region("Metal1.pin")

    for label, point in layout.labels():
        under = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1,
                                                    point.x + 1, point.y + 1)))
        found = boxes(pins[label], layout.dbu)
        assert found, f"pin {label} has no RECT"
        for box in found:
            assert (db.Region(box) - under).is_empty(), f"pin {label} RECT {box}"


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


def test_antenna_area_through_metal2(template, tmp_path):
    layers = template["layers"]
    library = gdstk.Library()
    cell = library.new_cell("glean_bridge")

    # pin on Metal1, bridged by Metal2 to a contacted diffusion
    shapes = [("prBoundary.boundary", (0, 0), (1.92, 3.78)),
              ("Metal1.drawing", (0.4, 1.0), (0.7, 2.0)),
              ("Metal1.pin", (0.4, 1.0), (0.7, 2.0)),
              ("Via1.drawing", (0.455, 1.805), (0.645, 1.995)),
              ("Metal2.drawing", (0.40, 1.75), (1.50, 2.05)),
              ("Via1.drawing", (1.255, 1.805), (1.445, 1.995)),
              ("Metal1.drawing", (1.2, 0.5), (1.5, 2.0)),
              ("Cont.drawing", (1.27, 0.6), (1.43, 0.76)),
              ("Activ.drawing", (1.1, 0.45), (1.6, 0.9)),
              ("Activ.drawing", (0.1, 3.0), (0.3, 3.3))]
    for name, low, high in shapes:
        cell.add(gdstk.rectangle(low, high, *layers[name]))
    layer, texttype = layers["Metal1.text"]
    cell.add(gdstk.Label("A", (0.5, 1.5), layer=layer, texttype=texttype))
    path = str(tmp_path / "bridge.gds")
    library.write_gds(path)

    abstract = lef.read_gds(path, template)
    assert abstract.antenna["A"] == (0, round(0.5 * 0.45, 4))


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
    arguments = [views["glean_fill_1"][0], schematic, str(out), "--template", template_file]

    assert run_main(arguments, capsys) == (1, f"lef: {schematic}: no *.PININFO line")
    assert not out.exists()


def test_schematic_pin_missing_from_layout(views, template_file, case, tmp_path, capsys):
    gds, out = views["glean_fill_1"][0], tmp_path / "out.lef"
    arguments = [gds, case("extra_pin.spice"), str(out), "--template", template_file]

    assert run_main(arguments, capsys) == (1, f"lef: {gds}: the layout has no pin for A")
    assert not out.exists()


def test_missing_gds(template_file, tmp_path, capsys):
    gds, out = tmp_path / "absent.gds", tmp_path / "out.lef"
    schematic = os.path.join(CELLS, "glean_fill_1.spice")

    code, line = run_main([str(gds), schematic, str(out), "--template", template_file], capsys)
    assert code == 1
    assert line.startswith(f"lef: {gds}: cannot read the GDS")
    assert not out.exists()


def test_schematic_not_utf8(views, template_file, tmp_path, capsys):
    schematic, out = tmp_path / "latin.spice", tmp_path / "out.lef"
    schematic.write_bytes(b"* glean_fill_1: 0.48 \xb5m filler\n*.PININFO VDD:B VSS:B\n")
    arguments = [views["glean_fill_1"][0], str(schematic), str(out), "--template", template_file]

    code, line = run_main(arguments, capsys)
    assert code == 1
    assert line.startswith(f"lef: {schematic}: ")
