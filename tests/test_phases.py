# ----------------------------------------------------------------------
# test_phases.py    Pin access at every Metal2 phase in OpenROAD
# ----------------------------------------------------------------------

import os
import re
import shutil

import pytest

from glean.qa import phases
from glean.qa.phases import PhasesError

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM  = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2")
SUMMARY   = re.compile(r"(\S+) (\S+): (\d+) of 28 placements with access(?:; missing (.*))?")


def check(capsys, *arguments):
    """Exit code, stdout, stderr and the summary of each pin of one check."""
    code = phases.main(["--flow-home", FLOW_HOME, *map(str, arguments)])
    out, err = capsys.readouterr()
    summaries = {}
    for line in out.splitlines():
        match = SUMMARY.fullmatch(line)
        if match:
            misses = match.group(4).split(", ") if match.group(4) else []
            summaries[match.group(1), match.group(2)] = (
                int(match.group(3)), {(miss.split()[0], int(miss.split()[2])) for miss in misses})
    return code, out, err, summaries


def platform_copy(root, tracks=True, x_offset=None):
    """A FLOW_HOME with a copy of the platform files a run reads."""
    folder = root / "platforms" / "ihp-sg13g2"
    (folder / "lef").mkdir(parents=True)
    for name in ("config.mk", "lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef"):
        shutil.copy(os.path.join(PLATFORM, name), folder / name)
    if tracks:
        text = open(os.path.join(PLATFORM, "make_tracks.tcl")).read()
        if x_offset is not None:
            text, replaced = re.subn(r"(make_tracks Metal2 -x_offset )\S+", rf"\g<1>{x_offset}",
                                     text)
            assert replaced == 1
        (folder / "make_tracks.tcl").write_text(text)
    return root

# ----------------------------------------------------------------------
# Runs in OpenROAD
# ----------------------------------------------------------------------

def test_before_case_misses_four_placements_of_b(case, tmp_path, capsys):
    code, out, err, summaries = check(capsys, "--workers", "2", "--run-dir", tmp_path / "runs",
                                      "--report", tmp_path / "phases.md",
                                      case("phases_xor2_before.lef"))
    assert code == 1
    assert summaries == {
        ("glean_xor2_1", "A"): (28, set()),
        ("glean_xor2_1", "B"): (24, {("MY", 0), ("R180", 0), ("R0", 3), ("MX", 3)}),
        ("glean_xor2_1", "X"): (28, set()),
    }
    assert "glean_xor2_1 B has no access point at" in err
    assert re.search(r"phases: \d+ runs on 2 workers in [\d.]+ s", out)

    report = (tmp_path / "phases.md").read_text()
    assert report.startswith("## Phases\n")
    assert "| glean_xor2_1 | B | 24 of 28 | R0 phase 3, MY phase 0, MX phase 3, R180 phase 0 |" \
        in report
    assert "| glean_xor2_1 | A | 28 of 28 | none |" in report


def test_wide_pin_passes_every_placement(case, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    code, out, err, summaries = check(capsys, case("phases_wide_pin.lef"))
    assert code == 0, err
    assert (tmp_path / "build/qa/phases/phases_wide_pin/A/run1/openroad.log").is_file()
    assert summaries == {("phases_wide_pin", "A"): (28, set())}
    assert len(re.findall(r"^  (R0|MY|MX|R180) +phase \d  offset [\d.]+ um  1 access point$",
                          out, re.M)) == 28


def test_track_offset_off_the_phase_grid_fails(case, tmp_path, capsys):
    home = platform_copy(tmp_path / "flow", x_offset=0.01)
    code = phases.main(["--flow-home", str(home), "--run-dir", str(tmp_path / "runs"),
                        case("phases_wide_pin.lef")])
    err = capsys.readouterr().err
    assert code == 2
    assert "core origin x 17.76 um less the Metal2 x_offset 0.01 um" in err
    assert "not a multiple of the phase step 0.06 um" in err


def test_copied_platform_passes(case, tmp_path, monkeypatch, capsys):
    platform_copy(tmp_path / "flow")
    monkeypatch.chdir(tmp_path)
    code = phases.main(["--flow-home", "flow", "--run-dir", "runs", case("phases_wide_pin.lef")])
    assert code == 0, capsys.readouterr().err

# ----------------------------------------------------------------------
# Missing tools and inputs
# ----------------------------------------------------------------------

def test_no_openroad_on_path(case, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, _, err, _ = check(capsys, "--run-dir", tmp_path, case("phases_wide_pin.lef"))
    assert code == 2
    assert "phases: openroad is not on PATH" in err


def test_openroad_missing_at_run_time(tmp_path, monkeypatch):
    monkeypatch.setattr(phases, "OPENROAD", "openroad-not-installed")
    with pytest.raises(PhasesError, match="openroad is not on PATH"):
        phases.run_openroad(tmp_path / "run", "", "")


def test_platform_without_make_tracks(case, tmp_path, capsys):
    home = platform_copy(tmp_path / "flow", tracks=False)
    code = phases.main(["--flow-home", str(home), "--run-dir", str(tmp_path / "runs"),
                        case("phases_wide_pin.lef")])
    err = capsys.readouterr().err
    assert code == 2
    assert os.path.join(str(home), "platforms", "ihp-sg13g2", "make_tracks.tcl") in err


def test_flow_home_without_platform(case, tmp_path, capsys):
    code = phases.main(["--flow-home", str(tmp_path), case("phases_wide_pin.lef")])
    assert code == 2
    assert "ihp-sg13g2" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("phases_no_macro.lef",         "0 MACRO blocks, exactly one expected"),
    ("phases_pin_without_use.lef",  "PIN B of phases_pin_without_use has no USE"),
    ("phases_absent.lef",           "cannot read"),
])
def test_unusable_lef(name, message, tmp_path, capsys):
    path = os.path.join(os.path.dirname(__file__), "cases", name)
    code = phases.main(["--flow-home", FLOW_HOME, "--run-dir", str(tmp_path), path])
    err = capsys.readouterr().err
    assert code == 2
    assert path in err and message in err


def test_signal_pins_skip_power(case):
    cell = phases.read_cell(case("phases_xor2_before.lef"))
    assert (cell.name, cell.pins, cell.width) == ("glean_xor2_1", ("A", "B", "X"), 3.36)

# ----------------------------------------------------------------------
# Phase grid and origin
# ----------------------------------------------------------------------

def test_platform_phase_grid():
    setup = phases.read_setup(FLOW_HOME)
    assert (setup.step, setup.count, setup.site_width) == (0.06, 7, 0.48)
    assert setup.routing_layers == "Metal2-Metal5"


@pytest.mark.parametrize("origin, offset, on_grid", [
    (17.76,  0.0,  True),
    (17.765, 0.0,  False),
    (17.755, 0.0,  False),
    (17.77,  0.01, True),
    (17.76,  0.01, False),
])
def test_origin_on_grid(origin, offset, on_grid):
    assert phases.origin_on_grid(origin, offset, 0.06) is on_grid


def test_plan_gives_each_phase_once_per_orientation(case):
    setup = phases.read_setup(FLOW_HOME)
    placements, span = phases.plan(phases.read_cell(case("phases_xor2_before.lef")), setup)
    assert sorted((item.orient, item.column % 7) for item in placements) == \
        sorted((orient, phase) for orient in phases.ORIENTATIONS for phase in range(7))
    columns = sorted(item.column for item in placements if item.orient == "R0")
    assert min(b - a for a, b in zip(columns, columns[1:])) >= 4 * 7
    assert span >= columns[-1] + 7

# ----------------------------------------------------------------------
# OpenROAD output
# ----------------------------------------------------------------------

NAMES = ("r0_p0", "r0_p1", "my_p0")


def output(names=NAMES, failing=(), counts=None, pin="B"):
    lines = ["[INFO ORD-0030] Using 1 thread(s).", "PHASES dbu 1000", "PHASES origin 17760 18900",
             "PHASES tracks Metal2 420 420", "PHASES site CoreSite 480 3780"]
    lines += [f"PHASES placed {name} R0 {17760 + 480 * index} 26460 R0"
              for index, name in enumerate(names)]
    lines += [f"[ERROR DRT-0073] No access point for {name}/{pin} (glean_xor2_1)."
              for name in failing]
    if failing:
        lines.append("PHASES pin_access failed DRT-0073")
    else:
        lines.append("PHASES pin_access complete")
        lines += [f"PHASES access {name} {(counts or {}).get(name, 2)}" for name in names]
    return lines + ["PHASES end"]


def parse(lines, names=NAMES):
    return phases.parse_run(lines, "run.log", "glean_xor2_1", "B", names)


def placements(names=NAMES):
    return [phases.Placement(name, "R0", 0, 0, 2) for name in names]


def judge(*runs):
    return phases.judge_pin(placements(), list(runs), dict.fromkeys(NAMES, 0.0))


def test_parse_and_judge_two_runs():
    first = parse(output(failing=["r0_p1"]))
    second = parse(output(names=("r0_p0", "my_p0"), counts={"my_p0": 3}),
                   names=("r0_p0", "my_p0"))
    outcomes = judge(first, second)
    assert [(item.placement.name, item.access) for item in outcomes] == \
        [("r0_p0", 2), ("r0_p1", 0), ("my_p0", 3)]


@pytest.mark.parametrize("bad, good", [
    ("PHASES placed r0_p1 R0 18240 26460", "PHASES placed r0_p1 R0 18240 26460 R0"),
    ("PHASES access r0_p1 two",            "PHASES access r0_p1 2"),
    ("PHASES origin 17.76 18.9",           "PHASES origin 17760 18900"),
    ("PHASES pin_access complete now",     "PHASES pin_access complete"),
    ("PHASES origins 17760 18900",         "PHASES origin 17760 18900"),
])
def test_garbled_line_fails(bad, good):
    lines = output()
    lines[lines.index(good)] = bad
    with pytest.raises(PhasesError, match="cannot read"):
        parse(lines)


def test_missing_placement_fails():
    lines = [line for line in output() if line != "PHASES access r0_p1 2"]
    with pytest.raises(PhasesError, match="no access point count for r0_p1"):
        parse(lines)


def test_missing_placed_line_fails():
    lines = [line for line in output() if not line.startswith("PHASES placed my_p0")]
    with pytest.raises(PhasesError, match="placements not as planned: my_p0"):
        parse(lines)


def test_placement_named_failing_and_confirmed_fails():
    first = parse(output(failing=["r0_p1"]))
    second = parse(output())
    with pytest.raises(PhasesError, match="r0_p1 is named failing by run.log and has access"):
        judge(first, second)


def test_named_failing_in_a_run_that_completed_fails():
    lines = output()
    lines.insert(-2, "[ERROR DRT-0073] No access point for r0_p1/B (glean_xor2_1).")
    with pytest.raises(PhasesError, match="completed yet named r0_p1"):
        parse(lines)


def test_placement_without_access_points_fails():
    with pytest.raises(PhasesError, match="r0_p1 is neither named failing"):
        judge(parse(output(counts={"r0_p1": 0})))


def test_run_that_never_completes_fails():
    with pytest.raises(PhasesError, match="r0_p0 is neither named failing"):
        judge(parse(output(failing=["r0_p1"])))


@pytest.mark.parametrize("line, message", [
    ("[ERROR DRT-0073] No access point for r0_p9/B (glean_xor2_1).", "names no placement"),
    ("[ERROR DRT-0073] No access point for r0_p1/A (glean_xor2_1).", "names no placement"),
    ("[ERROR DRT-0001] Something else.",                            "openroad reported"),
    ("Error: phases.tcl, 12 invalid command name",                  "openroad reported"),
])
def test_other_errors_fail(line, message):
    lines = output(failing=["r0_p1"])
    lines.insert(6, line)
    with pytest.raises(PhasesError, match=message):
        parse(lines)


def test_stop_without_named_placement_fails():
    lines = [line for line in output(failing=["r0_p1"]) if "DRT-0073]" not in line]
    with pytest.raises(PhasesError, match="stopped with 'DRT-0073' and named 0"):
        parse(lines)


@pytest.mark.parametrize("kind", ["end", "origin", "pin_access"])
def test_missing_line_fails(kind):
    lines = [line for line in output() if not line.startswith(f"PHASES {kind}")]
    with pytest.raises(PhasesError, match=f"no PHASES {kind} line"):
        parse(lines)


def test_output_after_end_fails():
    with pytest.raises(PhasesError, match="after PHASES end"):
        parse(output() + ["PHASES access r0_p0 2"])


def test_geometry_checks_row_and_phase():
    setup = phases.read_setup(FLOW_HOME)
    plan = [phases.Placement("r0_p0", "R0", 0, 0, 2), phases.Placement("mx_p1", "MX", 1, 1, 5)]
    lines = ["PHASES dbu 1000", "PHASES origin 17760 18900", "PHASES tracks Metal2 420 420",
             "PHASES site CoreSite 480 3780", "PHASES placed r0_p0 R0 17760 26460 R0",
             "PHASES placed mx_p1 MX 18240 37800 MX", "PHASES pin_access complete",
             "PHASES access r0_p0 1", "PHASES access mx_p1 1", "PHASES end"]
    names = ("r0_p0", "mx_p1")
    origin, offsets = phases.check_geometry(parse(lines, names), plan, setup)
    assert origin == 17760 and offsets == {"r0_p0": 0.12, "mx_p1": 0.18}

    wrong_row = [line.replace("37800 MX", "37800 R0") for line in lines]
    with pytest.raises(PhasesError, match="mx_p1 is MX on a R0 row"):
        phases.check_geometry(parse(wrong_row, names), plan, setup)
    wrong_phase = [line.replace("MX 18240", "MX 18720") for line in lines]
    with pytest.raises(PhasesError, match="mx_p1 at x 18.72 um is not at phase 1"):
        phases.check_geometry(parse(wrong_phase, names), plan, setup)
    wrong_tracks = [line.replace("Metal2 420 420", "Metal2 430 420") for line in lines]
    with pytest.raises(PhasesError, match="differs from"):
        phases.check_geometry(parse(wrong_tracks, names), plan, setup)
