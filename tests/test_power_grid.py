# ----------------------------------------------------------------------
# test_power_grid.py    Power grid Via1 pads beside glean_fa_1's lanes
# ----------------------------------------------------------------------

import importlib
import os
import pathlib

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
PROBES = ROOT / "probes"
AFTER  = ROOT / "build" / "lef" / "glean_fa_1.lef"

# glean_fa_1 is 3.78 um tall; every figure below is in nm
CELL_HEIGHT = 3780


@pytest.fixture(scope="module")
def probe():
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(PROBES))
        yield importlib.import_module("power_grid_rails")


@pytest.fixture(scope="module")
def platform(probe):
    return probe.read_platform(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


@pytest.fixture(scope="module")
def measured(probe, platform, tmp_path_factory):
    assert AFTER.is_file(), f"{AFTER} is not built; run 'make build/lef/glean_fa_1.lef'"
    runs = tmp_path_factory.mktemp("rails")
    return (probe.measure("before", probe.BEFORE, platform, runs),
            probe.measure("after", AFTER, platform, runs))


def nm(value, run):
    return value * 1000 / run.dbu


def main(probe, capsys, *arguments):
    code = probe.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err

# ----------------------------------------------------------------------
# Runs in OpenROAD on both abstracts
# ----------------------------------------------------------------------

def test_before_lanes_overlap_the_pad(measured):
    before, _ = measured

    # lanes 0.105 um from the rail centres, pads reaching 0.145 um
    hand = 105 - 145
    assert hand == -40
    for item in before.nearest:
        assert nm(item.spacing, before) == hand, item.placement.name
        assert item.shape.owner == "OBS"
        lower, upper = nm(item.shape.rect.y0, before), nm(item.shape.rect.y1, before)
        if item.placement.net == "VSS":
            assert (lower, upper) == (105, 305)
        else:
            assert (lower, upper) == (CELL_HEIGHT - 305, CELL_HEIGHT - 105)
    assert nm(before.least.spacing, before) == hand


def test_after_lanes_keep_metal2_spacing(measured, rules):
    _, after = measured

    # lanes 0.355 um from the rail centres, pads reaching 0.145 um
    hand = 355 - 145
    assert hand == 210 == rules.Mn_b
    for item in after.nearest:
        assert nm(item.spacing, after) == hand, item.placement.name
        lower, upper = nm(item.shape.rect.y0, after), nm(item.shape.rect.y1, after)
        if item.placement.net == "VSS":
            assert (lower, upper) == (355, 555)
        else:
            assert (lower, upper) == (CELL_HEIGHT - 555, CELL_HEIGHT - 355)
    assert nm(after.least.spacing, after) >= rules.Mn_b


def test_pad_half_height_is_the_rule_figure(measured, rules):
    # one row of 0.19 um cuts in a 0.05 um Metal2 end enclosure
    hand = (190 + 2 * 50) / 2
    assert hand == 145 == rules.rail_band - rules.Mn_b
    for run in measured:
        for (_, _, height, _), _ in run.sizes.items():
            assert nm(height, run) / 2 == hand
        for item in run.nearest:
            middle = (item.rail.rect.y0 + item.rail.rect.y1) / 2
            assert (nm(item.pad.rect.y0 - middle, run),
                    nm(item.pad.rect.y1 - middle, run)) == (-hand, hand)
            assert item.pad.cut == "Via1"


def test_pad_counts_and_widths(measured):
    # 19 rows give 20 rails, 10 of each net; one stripe of each net crosses its
    # own 10 in the core, and each rail ends in a ring of its net on both sides
    stripes, ring = 2 * 10, 20 * 2

    # cuts on a 0.41 um pitch with a 0.005 um side enclosure
    narrow = 4 * 410 + 190 + 2 * 5
    wide   = 11 * 410 + 190 + 2 * 5
    assert (narrow, wide) == (1840, 4710)
    for run in measured:
        sizes = {(via, nm(width, run), nm(height, run), core): count
                 for (via, width, height, core), count in run.sizes.items()}
        assert sizes == {("via1_2_2200_440_1_5_410_410", narrow, 290, True): stripes,
                         ("via1_2_5000_440_1_12_410_410", wide, 290, False): ring}

        # a Via2 array over every Via1 array, with the same Metal2 box
        assert run.kinds == ({"Via1": stripes + ring, "Via2": stripes + ring}, stripes + ring)


def test_core_and_stripes(measured):
    # the core margin of 17.5 um and 17.5 + 75.6 um snapped inwards to whole
    # sites of 0.48 um and rows of 3.78 um
    core = (37 * 480, 5 * 3780, 193 * 480, 24 * 3780)
    assert core == (17760, 18900, 92640, 90720)

    # 2.2 um stripes centred 13.6 um into the core, VDD half of the 75.6 um pitch on
    vss = 17760 + 13600
    vdd = vss + 75600 // 2
    for run in measured:
        assert tuple(nm(value, run) for value in run.core) == core
        assert [(net, nm(x0, run), nm(x1, run)) for net, x0, x1 in run.stripes] == [
            ("VSS", vss - 1100, vss + 1100), ("VDD", vdd - 1100, vdd + 1100)]


def test_report_and_exit(probe, capsys, tmp_path, rules):
    report = tmp_path / "report.md"
    code, out, err = main(probe, capsys, "--run-dir", tmp_path / "runs", "--after", AFTER,
                          "--report", report)
    assert code == 0, err
    assert (tmp_path / "runs" / "before" / "openroad.log").is_file()
    assert (tmp_path / "runs" / "after" / "openroad.log").is_file()
    assert "least spacing -0.040 um at r0_vss" in out
    assert "least spacing 0.210 um at r0_vss" in out

    text = report.read_text()
    assert text.startswith("<!-- generated by probes/power_grid_rails.py")
    assert ("| BEFORE | r0_vss | R0 | VSS | -0.145 to 0.145 | OBS | "
            "x 10.940 to 13.060, y 0.105 to 0.305 | -0.040 |") in text
    assert ("| AFTER | r0_vdd | R0 | VDD | -0.145 to 0.145 | OBS | "
            "x 2.780 to 7.780, y 3.225 to 3.425 | 0.210 |") in text
    assert "The AFTER abstract therefore keeps the Metal2 spacing of 0.21 um" in text

# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_lef_fails_naming_it(probe, capsys, tmp_path):
    absent = tmp_path / "absent.lef"
    code, _, err = main(probe, capsys, "--run-dir", tmp_path / "runs", "--after", absent)
    assert code == 2
    assert f"{absent}: the after abstract does not exist" in err


def test_garbled_lef_fails(probe, capsys, case, tmp_path):
    code, _, err = main(probe, capsys, "--run-dir", tmp_path / "runs",
                        "--before", case("macro_no_end.lef"))
    assert code == 2
    assert "MACRO glean_open has no END glean_open" in err


def test_missing_openroad_fails(probe, capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, _, err = main(probe, capsys, "--run-dir", tmp_path / "runs")
    assert code == 2
    assert "openroad is not on PATH" in err


def test_openroad_vanishing_before_a_run_fails(probe, platform, tmp_path, monkeypatch):
    monkeypatch.setattr(probe, "OPENROAD", str(tmp_path / "openroad"))
    with pytest.raises(probe.ProbeError, match="openroad is not on PATH"):
        probe.measure("before", probe.BEFORE, platform, tmp_path)

# ----------------------------------------------------------------------
# Verdict on the Metal2 spacing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("before, after, failing", [
    (-40, 210, []),
    (-40, 205, ["AFTER"]),
    (205, 210, []),
    (210, 210, ["BEFORE"]),
    (210, 205, ["AFTER", "BEFORE"]),
])
def test_verdict_at_and_past_the_spacing(probe, before, after, failing):
    found = probe.verdict(before, after, 210)
    assert [line.split(":")[0] for line in found] == failing

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, second, hand", [
    ((0, 105, 2120, 305), (-500, -145, 1340, 145), 105 - 145),    # overlap in y
    ((0, 0, 100, 100), (310, 0, 400, 100), 310 - 100),            # apart in x
    ((0, 0, 100, 100), (130, 140, 200, 200), 50),                 # corner, 30 by 40
    ((0, 0, 100, 100), (100, 0, 200, 100), 0),                    # abutting
    ((0, 0, 100, 100), (20, 30, 60, 70), -60),                    # inside, 60 from x edges
])
def test_spacing_in_both_orders(probe, first, second, hand):
    first, second = probe.Rect(*first), probe.Rect(*second)
    assert probe.spacing(first, second) == hand
    assert probe.spacing(second, first) == hand


def test_nearest_pair_in_both_orders(probe):
    lane = probe.Shape("OBS", probe.Rect(0, 105, 2120, 305))
    far  = probe.Pad("VSS", "via_far", "Via1", probe.Rect(0, -500, 1840, -210))
    near = probe.Pad("VSS", "via_near", "Via1", probe.Rect(0, -145, 1840, 145))
    for grid in ([far, near], [near, far]):
        gap, shape, pad = probe.nearest_pair([lane], grid)
        assert (gap, shape, pad) == (-40, lane, near)


def test_least_spacing_in_both_orders(probe):
    lane = probe.Shape("OBS", probe.Rect(0, 105, 2120, 305))
    pad  = probe.Pad("VSS", "via", "Via1", probe.Rect(0, -145, 1840, 145))
    rail = probe.Rail("VSS", probe.Rect(0, -220, 20000, 220))
    clear, short = (probe.Nearest(placement, gap, lane, pad, rail)
                    for placement, gap in zip(probe.PLACEMENTS, (210, -40)))
    for nearest in ([clear, short], [short, clear]):
        run = probe.Measure(label="before", lef="x.lef", cell="glean_fa_1", dbu=1000,
                            core=None, stripes=[], nearest=nearest, sizes={}, kinds=({}, 0),
                            seconds=0.0)
        assert run.least is short


@pytest.mark.parametrize("orient, offset, hand", [
    ("R0",   (1000, 2000), (1000, 2105, 1200, 2305)),
    ("MX",   (1000, 5780), (1000, 5475, 1200, 5675)),
    ("MY",   (16360, 2000), (16160, 2105, 16360, 2305)),
    ("R180", (16360, 5780), (16160, 5475, 16360, 5675)),
])
def test_transform(probe, orient, offset, hand):
    assert probe.transform(probe.Rect(0, 105, 200, 305), orient, offset) == probe.Rect(*hand)

# ----------------------------------------------------------------------
# OpenROAD output
# ----------------------------------------------------------------------

PLACED = ["RAILS placed r0_vss R0 0 0 0 0 15360 3780 R0",
          "RAILS placed r0_vdd R0 0 0 0 0 15360 3780 R0",
          "RAILS placed mx_vss MX 0 7560 0 3780 15360 7560 MX",
          "RAILS placed mx_vdd MX 0 7560 0 3780 15360 7560 MX"]
OUTPUT = ["RAILS dbu 1000", "RAILS core 0 0 30000 30000",
          "RAILS grid VSS via1 Via1 -920 -145 920 145",
          "RAILS master OBS 0 105 200 305", *PLACED, "RAILS end"]


def test_output_read(probe):
    output = probe.parse_output(OUTPUT, "run.log")
    assert output.dbu == 1000
    assert output.grid == [probe.Pad("VSS", "via1", "Via1", probe.Rect(-920, -145, 920, 145))]
    assert output.placed["mx_vss"].offset == (0, 7560)


@pytest.mark.parametrize("lines, message", [
    ([line for line in OUTPUT if line != "RAILS end"], "no RAILS end line"),
    ([*OUTPUT[:2], "RAILS grid VSS via1 Via1 -920 -145 920", *OUTPUT[3:]], "cannot read"),
    ([*OUTPUT[:2], "[ERROR PDN-0185] Insufficient width", *OUTPUT[2:]], "openroad reported"),
    ([line for line in OUTPUT if "grid" not in line], "no Via1 Metal2 pad"),
    ([line for line in OUTPUT if "master" not in line], "no Metal2 shape of the cell"),
    ([line for line in OUTPUT if "mx_vdd" not in line], "not r0_vss"),
    ([*OUTPUT, "RAILS dbu 1000"], "output after RAILS end"),
])
def test_garbled_output_fails(probe, lines, message):
    with pytest.raises(probe.ProbeError, match=message):
        probe.parse_output(lines, "run.log")


def test_stripe_that_misses_the_cell_fails(probe):
    # the pad lies on the VSS rail but left of the cell
    rails = ["RAILS rail VSS -1000 -220 40000 220", "RAILS rail VDD -1000 3560 40000 4000"]
    lines = ["RAILS dbu 1000", "RAILS core 0 0 30000 30000", *rails,
             "RAILS grid VSS via1 Via1 -3000 -145 -1160 145",
             "RAILS master OBS 0 105 200 305", *PLACED, "RAILS end"]
    output = probe.parse_output(lines, "run.log")
    with pytest.raises(probe.ProbeError, match="no VSS stripe's Via1 pad lies on r0_vss's rail"):
        probe.measure_placement(output, probe.PLACEMENTS[0], 15360, 3780)
