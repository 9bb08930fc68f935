# ----------------------------------------------------------------------
# test_rails.py    Rails check and rule T9 on drawn and kit cells
# ----------------------------------------------------------------------

import json
import klayout.db as db
import pytest

from glean.qa import rails

# layers typed from the kit's layer map, independently of the template reader
LAYERS = {"Metal1.drawing": [8, 0], "Metal1.pin": [8, 2], "Metal1.text": [8, 25],
          "Metal2.drawing": [10, 0], "prBoundary.boundary": [189, 4]}
TEMPLATE = {"layers":   LAYERS,
            "rails":    {"layer": "Metal1", "width": 0.44, "vss_y": 0.0, "vdd_y": 3.78},
            "rules":    {"Mn_b": 0.21, "grid": 0.005},
            "via1":     {"cut": 0.19, "metal1": [0.29, 0.21], "metal2": [0.29, 0.2]},
            "platform": {"Metal2": {"pitch": 0.42}}}
CELL   = "rails_cell"
WIDTH  = 1920
CENTRE = {"VSS": 0, "VDD": 3780}


# ----------------------------------------------------------------------
# Drawn cells and inputs
# ----------------------------------------------------------------------

class Drawing:
    """One top cell drawn in nm on the kit's layers, with its outline."""

    def __init__(self, name=CELL, width=WIDTH):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.add_cell(name, width)

    def add_cell(self, name, width=WIDTH):
        """Another top cell, drawn from here on."""
        self.cell = self.layout.create_cell(name)
        self.width = width
        self.box("prBoundary.boundary", 0, 0, width, 3780)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def label(self, layer, name, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(db.Vector(x, y))))

    def rail(self, name, bottom=None, top=None, left=0, right=None, pin=True, label=True):
        bottom = CENTRE[name] - 220 if bottom is None else bottom
        top = CENTRE[name] + 220 if top is None else top
        right = self.width if right is None else right
        self.box("Metal1.drawing", left, bottom, right, top)
        if pin:
            self.box("Metal1.pin", left, bottom, right, top)
        if label:
            self.label("Metal1.text", name, (left + right) // 2, (bottom + top) // 2)

    def rails(self, skip=None):
        for name in CENTRE:
            if name != skip:
                self.rail(name)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


@pytest.fixture
def template_file(tmp_path):
    path = tmp_path / "template.json"
    path.write_text(json.dumps(TEMPLATE))
    return str(path)


@pytest.fixture
def check(template_file, tmp_path, capsys):
    """Run the GLEAN mode on GDS files and return exit code, output, errors, report."""
    def run(*gds, template=None, kit=False):
        report = tmp_path / "qa" / "rails.md"
        arguments = ["--template", template or template_file, "--report", str(report)]
        arguments += ["--kit", str(gds[0])] if kit else [str(path) for path in gds]
        code = rails.main(arguments)
        captured = capsys.readouterr()
        text = report.read_text() if report.exists() else ""
        return code, captured.out, captured.err, text
    return run


def plain_cell(tmp_path, name="cell.gds"):
    drawing = Drawing()
    drawing.rails()
    return drawing.write(tmp_path / name)


# ----------------------------------------------------------------------
# Rail width, centre and span
# ----------------------------------------------------------------------

def test_rails_of_the_template_pass(check, tmp_path):
    path = plain_cell(tmp_path)
    code, out, err, report = check(path)
    assert (code, err) == (0, "")
    assert (f"{CELL}: VSS 0.44 um wide on y = 0 um, VDD 0.44 um wide on y = 3.78 um, "
            "no Metal2\n") in out
    assert f"| {CELL} | VDD | 0.44 | 3.78 | yes | yes | pass |" in report
    assert f"| {CELL} | {path} | - | - | no Metal2 | pass |" in report

    # a section of the joined QA report, the same on every run
    assert report.startswith("## Rails\n")
    assert check(path)[3] == report


@pytest.mark.parametrize("name", CENTRE)
def test_rail_5nm_narrow_fails(check, tmp_path, name):
    drawing = Drawing()
    drawing.rails(skip=name)
    drawing.rail(name, top=CENTRE[name] + 215)
    code, _, err, report = check(drawing.write(tmp_path / "cell.gds"))
    middle = {"VSS": "-0.0025", "VDD": "3.7775"}[name]
    assert code == 1
    assert err == (f"rails: {CELL} {name} rail is 0.435 um wide on y = {middle} um, where the "
                   f"template gives 0.44 um on y = {CENTRE[name] / 1000:g} um\n")
    assert f"| {CELL} | {name} | 0.435 | {middle} | yes | yes | fail |" in report


@pytest.mark.parametrize("name", CENTRE)
def test_rail_5nm_off_centre_fails(check, tmp_path, name):
    drawing = Drawing()
    drawing.rails(skip=name)
    drawing.rail(name, bottom=CENTRE[name] - 215, top=CENTRE[name] + 225)
    code, _, err, _ = check(drawing.write(tmp_path / "cell.gds"))
    assert code == 1
    assert f"{CELL} {name} rail is 0.44 um wide on y = {(CENTRE[name] + 5) / 1000:g} um" in err


@pytest.mark.parametrize("edge", ["left", "right"])
def test_rail_5nm_short_of_the_cell_edge_fails(check, tmp_path, edge):
    drawing = Drawing()
    drawing.rails(skip="VSS")
    drawing.rail("VSS", **({"left": 5} if edge == "left" else {"right": WIDTH - 5}))
    code, out, err, report = check(drawing.write(tmp_path / "cell.gds"))
    assert code == 1
    assert err == (f"rails: {CELL} VSS rail: no Metal1 runs across the cell from x = 0 to "
                   "1.92 um on its centre line y = 0 um\n")
    assert f"{CELL}: VSS not across the cell, VDD 0.44 um wide" in out
    assert f"| {CELL} | VSS | not across the cell | - | yes | yes | fail |" in report


def test_strap_joining_the_rail_does_not_widen_it(check, tmp_path):
    # a strap x 330..590 from the VSS rail up to 1.21 um, and one from the
    # VDD rail down to 2.235 um, both as one polygon with their rail
    drawing = Drawing()
    drawing.rails()
    drawing.box("Metal1.drawing", 330, 200, 590, 1210)
    drawing.box("Metal1.drawing", 330, 2235, 590, 3580)
    code, out, err, _ = check(drawing.write(tmp_path / "cell.gds"))
    assert (code, err) == (0, "")
    assert f"{CELL}: VSS 0.44 um wide on y = 0 um, VDD 0.44 um wide on y = 3.78 um" in out


def test_rail_band_of_a_full_width_rail_with_a_strap():
    metal = db.Region(db.Box(0, -220, 1920, 220)) + db.Region(db.Box(330, 0, 590, 1210))
    assert rails.rail_band(metal.merged(), 0, 1920, 0) == (-220, 220)


# ----------------------------------------------------------------------
# Pin shapes and labels
# ----------------------------------------------------------------------

def test_missing_vdd_label_fails(check, tmp_path):
    drawing = Drawing()
    drawing.rails(skip="VDD")
    drawing.rail("VDD", label=False)
    code, _, err, report = check(drawing.write(tmp_path / "cell.gds"))
    assert (code, err) == (1, f"rails: {CELL} VDD rail has no VDD label on its pin shape\n")
    assert f"| {CELL} | VDD | 0.44 | 3.78 | yes | no | fail |" in report


def test_vdd_label_on_the_vss_rail_fails(check, tmp_path):
    drawing = Drawing()
    drawing.rails(skip="VDD")
    drawing.rail("VDD", label=False)
    drawing.label("Metal1.text", "VDD", 300, 0)
    code, _, err, _ = check(drawing.write(tmp_path / "cell.gds"))
    assert (code, err) == (1, f"rails: {CELL} VDD rail has no VDD label on its pin shape\n")


def test_missing_vdd_pin_shape_fails(check, tmp_path):
    drawing = Drawing()
    drawing.rails(skip="VDD")
    drawing.rail("VDD", pin=False)
    code, _, err, report = check(drawing.write(tmp_path / "cell.gds"))
    assert (code, err) == (1, f"rails: {CELL} VDD rail has no Metal1 pin shape\n")
    assert f"| {CELL} | VDD | 0.44 | 3.78 | no | no | fail |" in report


# ----------------------------------------------------------------------
# Rule T9 band
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CENTRE)
@pytest.mark.parametrize("distance, code", [(355, 0), (350, 1)])
def test_metal2_at_the_band_edge(check, tmp_path, name, distance, code):
    # a Metal2 bar 0.2 um tall whose edge nearest the rail lies distance away
    near = CENTRE[name] + (distance if name == "VSS" else -distance)
    far = near + (200 if name == "VSS" else -200)
    drawing = Drawing()
    drawing.rails()
    drawing.box("Metal2.drawing", 600, min(near, far), 1000, max(near, far))
    result, out, err, _ = check(drawing.write(tmp_path / "cell.gds"))
    assert result == code, err
    assert f" {distance / 1000:g} um from {name}" in out
    if code:
        assert err == (f"rails: {CELL} Metal2 at (0.6, {near / 1000:g}) lies "
                       f"{distance / 1000:g} um from the {name} rail's centre line, inside "
                       "the 0.355 um band of rule T9\n")


@pytest.mark.parametrize("closer_first", [True, False])
def test_closest_of_two_violations_is_named(check, tmp_path, closer_first):
    # bars 0.30 um and 0.25 um above VSS, at x = 0.2 and 1.2 um
    shapes = [(1200, 250, 1400, 450), (200, 300, 400, 500)]
    drawing = Drawing()
    drawing.rails()
    for box in (shapes if closer_first else reversed(shapes)):
        drawing.box("Metal2.drawing", *box)
    code, _, err, report = check(drawing.write(tmp_path / "cell.gds"))
    assert code == 1
    assert err == (f"rails: {CELL} Metal2 at (1.2, 0.25) lies 0.25 um from the VSS rail's "
                   "centre line, inside the 0.355 um band of rule T9\n")
    assert "| 0.25 | 3.28 | (1.2, 0.25) | fail |" in report


def test_metal2_across_the_centre_line_is_0(check, tmp_path):
    drawing = Drawing()
    drawing.rails()
    drawing.box("Metal2.drawing", 700, 3700, 900, 3900)
    code, _, err, _ = check(drawing.write(tmp_path / "cell.gds"))
    assert code == 1
    assert "Metal2 at (0.7, 3.78) lies 0 um from the VDD rail's centre line" in err


def test_least_distance_matches_hand_calculation(check, tmp_path):
    # A bar at y = 0.40 to 0.60 um lies 0.40 um above VSS's centre line and
    # 3.78 - 0.60 = 3.18 um below VDD's. A polygon, an L with its foot at
    # y = 3.30 to 3.35 um and x = 1.50 to 1.80 um, lies 3.78 - 3.35 = 0.43 um
    # from VDD, nearer than the bar, and 3.30 um from VSS, farther.
    drawing = Drawing()
    drawing.rails()
    drawing.box("Metal2.drawing", 300, 400, 500, 600)
    drawing.box("Metal2.drawing", 1500, 3300, 1800, 3350)
    drawing.box("Metal2.drawing", 1500, 2500, 1700, 3350)
    code, out, err, report = check(drawing.write(tmp_path / "cell.gds"))
    assert (code, err) == (0, "")
    assert f"{CELL}: VSS 0.44 um wide on y = 0 um, VDD 0.44 um wide on y = 3.78 um, " \
           "Metal2 0.4 um from VSS and 0.43 um from VDD\n" in out
    assert "| 0.4 | 0.43 | (0.3, 0.4) | pass |" in report


def test_band_is_the_routers_derivation(template_file, rules):
    assert rails.read_template(template_file)["band"] == 0.355
    assert rules.rail_band == 355


# ----------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------

def test_garbled_gds(check, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    code, _, err, report = check(str(path))
    assert (code, report) == (1, "")
    assert err.startswith(f"rails: {path}: cannot read the GDS")


def test_missing_gds(check, tmp_path):
    path = tmp_path / "missing.gds"
    code, _, err, _ = check(str(path))
    assert (code, err) == (1, f"rails: {path}: no such GDS file\n")


def test_gds_with_no_cell(check, tmp_path):
    path = str(tmp_path / "empty.gds")
    db.Layout().write(path)
    code, _, err, _ = check(path)
    assert (code, err) == (1, f"rails: {path}: the GDS holds no cell\n")


def test_gds_with_two_top_cells(check, tmp_path):
    drawing = Drawing()
    drawing.rails()
    drawing.layout.create_cell("rails_other")
    path = drawing.write(tmp_path / "two.gds")
    code, _, err, _ = check(path)
    assert (code, err) == (1, f"rails: {path}: 2 top cells, one expected\n")


def test_cell_without_outline(check, tmp_path):
    drawing = Drawing()
    drawing.rails()
    drawing.cell.shapes(drawing.layout.layer(189, 4)).clear()
    path = drawing.write(tmp_path / "cell.gds")
    code, _, err, _ = check(path)
    assert (code, err) == (1, f"rails: {path}: {CELL} has no prBoundary.boundary shape to "
                              "give its width\n")


def test_missing_template(check, tmp_path):
    path = str(tmp_path / "missing.json")
    code, _, err, _ = check(plain_cell(tmp_path), template=path)
    assert code == 1
    assert err.startswith(f"rails: {path}: cannot read the template")


@pytest.mark.parametrize("key, message", [
    ("rails",    "the template has no rails with a layer, width, vss_y, vdd_y"),
    ("layers",   "the template has no layers"),
    ("rules",    "the template has no Metal2 spacing Mn_b"),
    ("via1",     "the template has no Via1 Metal2 pad"),
    ("platform", "the template lacks 'platform', which glean.primitives.Rules reads"),
])
def test_template_without_a_key(check, tmp_path, key, message):
    path = tmp_path / "template.json"
    path.write_text(json.dumps({name: value for name, value in TEMPLATE.items()
                                if name != key}))
    code, _, err, _ = check(plain_cell(tmp_path), template=str(path))
    assert (code, err) == (1, f"rails: {path}: {message}\n")


def test_template_without_the_outline_layer(check, tmp_path):
    path = tmp_path / "template.json"
    layers = {name: pair for name, pair in LAYERS.items() if name != "prBoundary.boundary"}
    path.write_text(json.dumps(dict(TEMPLATE, layers=layers)))
    code, _, err, _ = check(plain_cell(tmp_path), template=str(path))
    assert (code, err) == (1, f"rails: {path}: the template lacks the layers "
                              "prBoundary.boundary\n")


# ----------------------------------------------------------------------
# Real template and kit mode
# ----------------------------------------------------------------------

def test_real_template_passes_a_drawn_cell(check, template, tmp_path):
    path = tmp_path / "template.json"
    path.write_text(json.dumps(template))
    drawing = Drawing("rails_lane")
    drawing.rails()
    drawing.box("Metal2.drawing", 600, 355, 800, 3425)
    code, out, err, _ = check(plain_cell(tmp_path, "plain.gds"),
                              drawing.write(tmp_path / "lane.gds"), template=str(path))
    assert (code, err) == (0, "")
    assert "Metal2 0.355 um from VSS and 0.355 um from VDD" in out


def test_kit_mode_reports_a_miss_without_failing(check, tmp_path):
    drawing = Drawing("rails_narrow")
    drawing.rails(skip="VDD")
    drawing.rail("VDD", top=3995)
    drawing.add_cell("rails_plain", 480)
    drawing.rails()
    code, out, err, report = check(drawing.write(tmp_path / "kit.gds"), kit=True)
    assert (code, err) == (0, "")
    assert "rails: kit finding: rails_narrow VDD rail is 0.435 um wide" in out
    assert ("2 kit cells, 1 with a rail off the template, 0 with no pin shape, "
            "0 with no label, 0 with Metal2 in the band") in out
    assert "| 2 | 1 | 0 | 0 | 0 |" in report
    assert "| rails_narrow | VDD | rail | rails_narrow VDD rail is 0.435 um wide" in report


def test_kit_cells_meet_the_check(check, kit):
    code, out, err, report = check(kit["stdcell_gds"], kit=True)
    assert (code, err) == (0, "")
    assert "| 84 | 0 | 0 | 0 | 0 |" in report
    assert "1 of the 84 kit cells holds Metal2." in report

    # sg13g2_sdfbbp_1's Metal2 spans y = 1.455 to 1.90 um, so it lies
    # 1.455 um from VSS and 3.78 - 1.90 = 1.88 um from VDD
    assert "sg13g2_sdfbbp_1: VSS 0.44 um wide on y = 0 um, VDD 0.44 um wide on y = 3.78 um, " \
           "Metal2 1.455 um from VSS and 1.88 um from VDD\n" in out
    assert "| sg13g2_sdfbbp_1 | 1.455 | 1.88 | (8.635, 1.455) |" in report

