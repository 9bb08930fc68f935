# ----------------------------------------------------------------------
# test_tracks.py    On-grid pin access check on drawn and kit cells
# ----------------------------------------------------------------------

import contextlib
import io
import json
import os

import klayout.db as db
import pytest

from glean.qa import tracks

# layers typed from the kit's layer map, independently of the template reader
LAYERS = {"Metal1.drawing": [8, 0], "Metal1.pin": [8, 2], "Metal1.text": [8, 25],
          "Via1.drawing":   [19, 0], "Metal2.drawing": [10, 0], "Metal2.pin": [10, 2],
          "Metal2.text":    [10, 25]}
RULES  = {"Mn_b": 0.21}
CELL   = "tracks_cell"


# ----------------------------------------------------------------------
# Drawn cells and inputs
# ----------------------------------------------------------------------

class Drawing:
    """One top cell drawn in nm on the kit's layers."""

    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def label(self, layer, name, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(db.Vector(x, y))))

    def pin(self, name, left, bottom, right, top):
        """Metal1 with a pin shape over it and its label in the middle."""
        self.box("Metal1.drawing", left, bottom, right, top)
        self.box("Metal1.pin", left, bottom, right, top)
        self.label("Metal1.text", name, (left + right) // 2, (bottom + top) // 2)

    def rails(self, width=1920):
        for name, y in (("VSS", 0), ("VDD", 3780)):
            self.box("Metal1.drawing", 0, y - 220, width, y + 220)
            self.box("Metal1.pin", 0, y - 220, width, y + 220)
            self.label("Metal1.text", name, width // 2, y)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


@pytest.fixture
def template_file(tmp_path):
    path = tmp_path / "template.json"
    path.write_text(json.dumps({"layers": LAYERS, "rules": RULES}))
    return str(path)


@pytest.fixture
def check(kit, template_file, tmp_path, capsys):
    """Run the GLEAN mode on GDS files and return exit code, output, errors, report."""
    def run(*gds, lef=None, template=None):
        report = tmp_path / "qa" / "tracks_glean.md"
        arguments = ["--template", template or template_file,
                     "--tech-lef", lef or kit["tech_lef"], "--report", str(report)]
        code = tracks.main(arguments + [str(path) for path in gds])
        captured = capsys.readouterr()
        text = report.read_text() if report.exists() else ""
        return code, captured.out, captured.err, text
    return run


def points_of(kit, template_file, path):
    """Access points of each pin of the one cell in a GDS, by pin name."""
    run = tracks.Run(tracks.read_template(template_file), *tracks.read_lef(kit["tech_lef"]))
    tracks.read_glean(run, [path])
    return run.cells[CELL]


# ----------------------------------------------------------------------
# Via1 landing inside the pin's Metal1
# ----------------------------------------------------------------------

# Pin Metal1 boxes around the crossing of the Metal2 track x = 480 and the
# Metal1 track y = 1680 that hold one landing orientation edge to edge.
LANDING_FITS = {"upright": (375, 1535, 585, 1825),
                "flat":    (335, 1575, 625, 1785)}
EDGES = {"left": (5, 0, 0, 0), "bottom": (0, 5, 0, 0),
         "right": (0, 0, -5, 0), "top": (0, 0, 0, -5)}


@pytest.mark.parametrize("orientation", LANDING_FITS)
def test_landing_edge_at_metal_edge_passes(check, tmp_path, orientation):
    drawing = Drawing()
    drawing.rails()
    drawing.pin("A", *LANDING_FITS[orientation])
    path = drawing.write(tmp_path / "cell.gds")
    code, out, err, report = check(path)
    assert code == 0, err
    assert f"{CELL} A: 1 on-grid access point\n" in out
    assert f"| {CELL} | A | 1 | pass |" in report

    # a section of the joined QA report, the same on every run
    assert report.startswith("## Tracks\n")
    assert check(path)[3] == report


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("orientation", LANDING_FITS)
def test_landing_short_by_5nm_fails(check, tmp_path, orientation, edge):
    box = [value + shift for value, shift in zip(LANDING_FITS[orientation], EDGES[edge])]
    drawing = Drawing()
    drawing.rails()
    drawing.pin("A", *box)
    code, out, err, report = check(drawing.write(tmp_path / "cell.gds"))
    assert code == 1
    assert f"{CELL} A: 0 on-grid access points\n" in out
    assert f"tracks: {CELL} A has no on-grid access point, 1 needed" in err
    assert f"| {CELL} | A | 0 | fail |" in report


def test_pin_metal_is_all_metal1_touching_the_pin_shape(kit, template_file, tmp_path):
    # the pin shape covers only the left half, where no landing fits, and
    # the touching right half holds the landing at (960, 1680)
    drawing = Drawing()
    drawing.box("Metal1.drawing", 300, 1600, 1200, 1760)
    drawing.box("Metal1.drawing", 800, 1500, 1200, 1860)
    drawing.box("Metal1.pin", 300, 1600, 700, 1760)
    drawing.label("Metal1.text", "A", 500, 1680)
    path = drawing.write(tmp_path / "cell.gds")
    assert points_of(kit, template_file, path) == {"A": [(960, 1680)]}


# ----------------------------------------------------------------------
# Via1 pad against Metal2 of other nets
# ----------------------------------------------------------------------

def spacing_cell(strip_left, join):
    """Pin A with one crossing at (480, 1680) and a Metal2 strip to its right.

    A Metal2 bar above keeps the upright pad (top edge 1825) 205 nm away, so
    only the flat pad (right edge 625) can count, and its spacing to the strip
    is strip_left - 625.
    """
    drawing = Drawing()
    drawing.rails()
    drawing.pin("A", 300, 1500, 660, 1860)
    drawing.box("Metal2.drawing", 200, 2030, 700, 2230)
    drawing.box("Metal2.drawing", strip_left, 1050, strip_left + 200, 2400)

    # one hop, a via from a Metal1 tail of A under the strip
    if join in ("none", "one hop"):
        drawing.box("Metal1.drawing", 600, 1100, 1040, 1500)
    if join == "one hop":
        drawing.box("Via1.drawing", strip_left + 5, 1150, strip_left + 195, 1340)

    # two hops, through a Metal2 bridge and a Metal1 island under the strip
    if join in ("two hops", "two hops, last via missing"):
        drawing.box("Metal1.drawing", 300, 600, 500, 1500)
        drawing.box("Via1.drawing", 305, 700, 495, 890)
        drawing.box("Metal2.drawing", 250, 650, 1450, 1000)
        drawing.box("Metal1.drawing", strip_left - 30, 700, 1450, 1000)
        drawing.box("Metal1.drawing", strip_left - 30, 1000, strip_left + 200, 1300)
        drawing.box("Via1.drawing", 1200, 750, 1390, 940)
        if join == "two hops":
            drawing.box("Via1.drawing", strip_left + 5, 1060, strip_left + 195, 1250)
    return drawing


@pytest.mark.parametrize("strip_left, join, count", [
    (835, "none",                       1),
    (830, "none",                       0),
    (830, "one hop",                    1),
    (830, "two hops",                   1),
    (830, "two hops, last via missing", 0),
])
def test_pad_spacing_to_metal2(check, tmp_path, strip_left, join, count):
    path = spacing_cell(strip_left, join).write(tmp_path / "cell.gds")
    code, out, err, _ = check(path)
    assert f"{CELL} A: {count} on-grid access point" in out
    assert code == (0 if count else 1), err


@pytest.mark.parametrize("box", [(440, 1640, 520, 1720), (0, 1400, 1000, 2000),
                                 (625, 1500, 825, 1860)],
                         ids=["inside the pads", "over the pads", "touching the flat pad"])
def test_pad_on_metal2_of_another_net(check, tmp_path, box):
    drawing = Drawing()
    drawing.pin("A", 300, 1500, 660, 1860)
    drawing.box("Metal2.drawing", 200, 2030, 700, 2230)
    drawing.box("Metal2.drawing", *box)
    code, out, _, _ = check(drawing.write(tmp_path / "cell.gds"))
    assert (code, f"{CELL} A: 0 on-grid access points\n" in out) == (1, True)


def test_pad_spacing_is_euclidean_at_a_corner(check, tmp_path):
    # a Metal2 corner 126 nm right and 168 nm above the flat pad's corner is
    # exactly 210 nm away, and 125 nm right is closer
    results = []
    for right in (126, 125):
        drawing = Drawing()
        drawing.pin("A", 300, 1500, 660, 1860)
        drawing.box("Metal2.drawing", 200, 2030, 700, 2230)
        drawing.box("Metal2.drawing", 625 + right, 1780 + 168, 1400, 2600)
        results.append(check(drawing.write(tmp_path / f"corner_{right}.gds"))[0])
    assert results == [0, 1]


# ----------------------------------------------------------------------
# Lowest count of a cell
# ----------------------------------------------------------------------

@pytest.mark.parametrize("low_name", ["A", "B"])
@pytest.mark.parametrize("low_first", [True, False])
def test_lowest_names_the_lower_pin(check, tmp_path, low_name, low_first):
    # the low pin holds one landing at (480, 1680), the high pin is a bar
    # holding six, at x = 960 and y = 840 to 2940
    high_name = "B" if low_name == "A" else "A"
    pins = [(low_name, (300, 1500, 660, 1860)), (high_name, (855, 610, 1085, 3175))]
    drawing = Drawing()
    drawing.rails()
    for name, box in (pins if low_first else reversed(pins)):
        drawing.pin(name, *box)
    code, out, err, report = check(drawing.write(tmp_path / "cell.gds"))
    assert code == 0, err
    assert f"{CELL} {low_name}: 1 on-grid access point\n" in out
    assert f"{CELL} {high_name}: 6 on-grid access points\n" in out
    assert f"{CELL} lowest: {low_name}, 1 on-grid access point\n" in out
    assert f"| {CELL} | {tmp_path / 'cell.gds'} | 2 | {low_name} | 1 |" in report


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_lowest_of_equal_counts_is_first_by_name(order):
    points = {order[0]: [(0, 0)], order[1]: [(480, 0)]}
    assert tracks.lowest(points) == ("A", 1)


# ----------------------------------------------------------------------
# Hand count
# ----------------------------------------------------------------------

def test_count_matches_hand_count(kit, template_file, tmp_path):
    # An L of Metal1: a bar x 300..1600, y 1560..1800 and a leg x 1330..1590,
    # y 1560..3000. The Metal2 tracks x = 480, 960 and 1440 cross the bar on
    # the Metal1 track y = 1680, where the flat landing (290 by 210) fits at
    # all three. The leg is 260 wide, so only the upright landing (210 by 290)
    # fits there, on x = 1440 at y = 2100 and 2520. At y = 2940 the landing
    # would reach 3085, past the leg's top. A Metal2 box of another net at
    # x 900..1020, y 1950..2300 is 170 nm above the flat pad at (960, 1680)
    # and 125 nm above the upright one, so that crossing is lost. That leaves
    # four points.
    drawing = Drawing()
    drawing.rails()
    drawing.pin("A", 300, 1560, 1600, 1800)
    drawing.box("Metal1.drawing", 1330, 1560, 1590, 3000)
    drawing.box("Metal2.drawing", 900, 1950, 1020, 2300)
    path = drawing.write(tmp_path / "cell.gds")
    found = points_of(kit, template_file, path)
    assert sorted(found["A"]) == [(480, 1680), (1440, 1680), (1440, 2100), (1440, 2520)]


# ----------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------

def plain_cell(tmp_path, name="cell.gds"):
    drawing = Drawing()
    drawing.rails()
    drawing.pin("A", 300, 1500, 660, 1860)
    return drawing.write(tmp_path / name)


def test_missing_technology_lef(check, tmp_path):
    lef = str(tmp_path / "missing.lef")
    code, _, err, report = check(plain_cell(tmp_path), lef=lef)
    assert code == 1 and report == ""
    assert err.startswith(f"tracks: {lef}: cannot read")


def test_lef_without_metal2_pitch(check, case, tmp_path):
    lef = case("tracks_no_metal2_pitch.lef")
    code, _, err, _ = check(plain_cell(tmp_path), lef=lef)
    assert code == 1
    assert err == f"tracks: {lef}: LAYER Metal2 lacks pitch\n"


def test_garbled_gds(check, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    code, _, err, _ = check(str(path))
    assert code == 1
    assert err.startswith(f"tracks: {path}: cannot read the GDS")


def test_truncated_gds(check, tmp_path):
    whole = plain_cell(tmp_path, "whole.gds")
    path = tmp_path / "truncated.gds"
    with open(whole, "rb") as handle:
        path.write_bytes(handle.read()[:300])
    code, _, err, _ = check(str(path))
    assert code == 1
    assert err.startswith(f"tracks: {path}: cannot read the GDS")


def test_missing_gds(check, tmp_path):
    path = tmp_path / "missing.gds"
    code, _, err, _ = check(str(path))
    assert (code, err) == (1, f"tracks: {path}: no such GDS file\n")


def test_gds_with_no_cell(check, tmp_path):
    path = str(tmp_path / "empty.gds")
    db.Layout().write(path)
    code, _, err, _ = check(path)
    assert (code, err) == (1, f"tracks: {path}: the GDS holds no cell\n")


def test_gds_with_two_top_cells(check, tmp_path):
    drawing = Drawing()
    drawing.pin("A", 300, 1500, 660, 1860)
    drawing.layout.create_cell("tracks_other")
    path = drawing.write(tmp_path / "two.gds")
    code, _, err, _ = check(path)
    assert (code, err) == (1, f"tracks: {path}: 2 top cells, one expected\n")


def test_label_without_pin_shape(check, tmp_path):
    drawing = Drawing()
    drawing.pin("A", 300, 1500, 660, 1860)
    drawing.box("Metal1.drawing", 900, 1500, 1200, 1860)
    drawing.label("Metal1.text", "B", 1050, 1680)
    path = drawing.write(tmp_path / "cell.gds")
    code, _, err, _ = check(path)
    assert (code, err) == (1, f"tracks: {path}: {CELL}: label B at (1.05, 1.68) has no "
                              "Metal1 pin shape under it\n")


def test_metal2_only_pin_fails_in_glean_mode(check, tmp_path):
    drawing = Drawing()
    drawing.pin("A", 300, 1500, 660, 1860)
    drawing.box("Metal2.drawing", 900, 1500, 1200, 1860)
    drawing.box("Metal2.pin", 900, 1500, 1200, 1860)
    drawing.label("Metal2.text", "B", 1050, 1680)
    path = drawing.write(tmp_path / "cell.gds")
    code, _, err, _ = check(path)
    assert code == 1
    assert err.startswith(f"tracks: {path}: {CELL} pin B is labelled on Metal2 only")


@pytest.mark.parametrize("missing", ["Via1.drawing", "Metal2.text"])
def test_template_without_a_needed_layer(check, tmp_path, missing):
    path = tmp_path / "template.json"
    layers = {name: pair for name, pair in LAYERS.items() if name != missing}
    path.write_text(json.dumps({"layers": layers, "rules": RULES}))
    code, _, err, _ = check(plain_cell(tmp_path), template=str(path))
    assert (code, err) == (1, f"tracks: {path}: the template lacks the layers {missing}\n")


def test_template_without_metal2_spacing(check, tmp_path):
    path = tmp_path / "template.json"
    path.write_text(json.dumps({"layers": LAYERS, "rules": {"Mn_a": 0.2}}))
    code, _, err, _ = check(plain_cell(tmp_path), template=str(path))
    assert (code, err) == (1, f"tracks: {path}: the template has no Metal2 spacing Mn_b\n")


@pytest.mark.parametrize("kit_gds, glean_gds", [(False, False), (True, True)],
                         ids=["neither", "both"])
def test_one_mode_at_a_time(kit, template_file, tmp_path, kit_gds, glean_gds):
    path = plain_cell(tmp_path)
    arguments = ["--template", template_file, "--tech-lef", kit["tech_lef"],
                 "--report", str(tmp_path / "tracks.md")]
    arguments += ["--kit", path] if kit_gds else []
    arguments += [path] if glean_gds else []
    with pytest.raises(SystemExit) as stop:
        tracks.main(arguments)
    assert stop.value.code == 2


def test_missing_template(check, tmp_path):
    path = str(tmp_path / "missing.json")
    code, _, err, _ = check(plain_cell(tmp_path), template=path)
    assert code == 1
    assert err.startswith(f"tracks: {path}: cannot read the template")


# ----------------------------------------------------------------------
# Kit mode
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_run(kit, tmp_path_factory):
    """One kit-mode run on the kit's own GDS and the flow platform's tracks."""
    folder = tmp_path_factory.mktemp("kit")
    template = folder / "template.json"
    template.write_text(json.dumps({"layers": LAYERS, "rules": RULES}))
    platform = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
                            "platforms", "ihp-sg13g2", "make_tracks.tcl")
    report = folder / "tracks_kit.md"
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = tracks.main(["--template", str(template), "--tech-lef", kit["tech_lef"],
                            "--kit", kit["stdcell_gds"], "--platform-tracks", platform,
                            "--report", str(report)])
    text = report.read_text() if report.exists() else ""
    return code, out.getvalue(), err.getvalue(), text


def test_kit_mode_exits_zero(kit_run):
    code, _, err, report = kit_run
    assert code == 0, err
    assert report.startswith("## Tracks\n")
    assert report.count("## Tracks\n") == 1 and report.count("## Platform tracks\n") == 1


def test_kit_inv_1_hand_counts(kit_run):
    # Read from the kit's sg13g2_inv_1 Metal1. A is the box x 310..625,
    # y 1520..1850. Only x = 480 and y = 1680 cross it, and both landings fit,
    # the flat one with its right edge on 625. Y is the bar x 855..1085,
    # y 610..3175. Only x = 960 crosses it. The bar is 230 wide, so only the
    # upright landing fits (left edge on 855), on y = 840, 1260, 1680, 2100,
    # 2520 and 2940. The cell has no Metal2. So A has 1 and Y has 6.
    _, out, _, _ = kit_run
    assert "sg13g2_inv_1 A: 1 on-grid access point\n" in out
    assert "sg13g2_inv_1 Y: 6 on-grid access points\n" in out


def test_kit_nand4_1_a_is_a_finding(kit_run):
    # The kit's sg13g2_nand4_1 A is a jogged Metal1 path. On x = 1920 it is
    # 240 wide at y = 840 (720..960, too low for the 290 upright landing and
    # too narrow, 1800..2040, for the flat one), 160 wide at y = 1260 and
    # starts at x = 1965 at y = 1680. So it has no on-grid access point.
    _, out, _, report = kit_run
    assert "sg13g2_nand4_1 A: 0 on-grid access points\n" in out
    assert "| sg13g2_nand4_1 | A | 0 |" in report


def test_kit_summary_is_consistent(kit_run):
    _, out, _, report = kit_run
    counted = [line for line in out.splitlines()
               if line.startswith("sg13g2_") and "on-grid access point" in line
               and " lowest: " not in line]
    none = [line for line in counted if line.endswith(": 0 on-grid access points")]
    assert f"| 84 | 6 | {len(counted)} | {len(none)} | 1 |" in report
    assert "sg13g2_sdfbbp_1 D: labelled on Metal2 only, not counted\n" in out
    assert "They are sg13g2_sdfbbp_1 D." in report


def test_kit_platform_finding(kit_run):
    _, _, _, report = kit_run
    platform = report.split("## Platform tracks\n", 1)[1]
    assert "| Metal1 | horizontal | 0.42 | 0 | 0.48 | 0 |" in platform
    assert "| Metal2 | vertical | 0.48 | 0 | 0.42 | 0 |" in platform
    assert ("The platform gives Metal1 a pitch of 0.48 um where the technology LEF "
            "gives 0.42 um.") in platform
    assert ("The platform gives Metal2 a pitch of 0.42 um where the technology LEF "
            "gives 0.48 um.") in platform


def kit_mode(kit, template_file, gds, platform, report):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = tracks.main(["--template", template_file, "--tech-lef", kit["tech_lef"],
                            "--kit", gds, "--platform-tracks", platform,
                            "--report", str(report)])
    return code, err.getvalue()


def test_kit_mode_matching_platform(kit, template_file, case, tmp_path):
    report = tmp_path / "tracks_kit.md"
    code, err = kit_mode(kit, template_file, plain_cell(tmp_path),
                         case("tracks_platform_matching.tcl"), report)
    assert code == 0, err
    assert "The platform agrees with the technology LEF in both layers." in report.read_text()


def test_kit_mode_gates_nothing(kit, template_file, case, tmp_path):
    drawing = Drawing()
    drawing.pin("A", 375, 1535, 585, 1820)
    report = tmp_path / "tracks_kit.md"
    code, err = kit_mode(kit, template_file, drawing.write(tmp_path / "cell.gds"),
                         case("tracks_platform_matching.tcl"), report)
    assert code == 0, err
    assert f"| {CELL} | A | 0 |" in report.read_text()


def test_kit_mode_platform_without_metal1(kit, template_file, case, tmp_path):
    platform = case("tracks_platform_no_metal1.tcl")
    code, err = kit_mode(kit, template_file, plain_cell(tmp_path), platform,
                         tmp_path / "tracks_kit.md")
    assert (code, err) == (1, f"tracks: {platform}: no make_tracks line for Metal1\n")


def test_kit_mode_unreadable_kit(kit, template_file, case, tmp_path):
    path = tmp_path / "kit.gds"
    path.write_text("this is not a GDS stream\n")
    code, err = kit_mode(kit, template_file, str(path), case("tracks_platform_matching.tcl"),
                         tmp_path / "tracks_kit.md")
    assert code == 1
    assert err.startswith(f"tracks: {path}: cannot read the GDS")
