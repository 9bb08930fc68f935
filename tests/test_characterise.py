# ----------------------------------------------------------------------
# test_characterise.py    Corners, cells, the run pool and the command line
# ----------------------------------------------------------------------

import pytest
from setups import C_IN, CASES, ROOT, THRESHOLDS, TYPICAL, setup

from glean import characterise, decks, describe, liberty, tables
from glean.decks import CharacteriseError

LIMITS = ROOT / "signoff" / "glean.limits.toml"

# ----------------------------------------------------------------------
# Corners and the kit's grid
# ----------------------------------------------------------------------

def test_the_locked_corners_are_read():
    corners = characterise.read_corners(LIMITS)
    assert [(corner.name, corner.section, corner.vdd, corner.temperature)
            for corner in corners] == [("typ_1p20V_25C", "mos_tt", 1.2, 25.0),
                                       ("slow_1p08V_125C", "mos_ss", 1.08, 125.0)]


CORNER = "[[corner]]\nname = 'x'\nprocess = 'tt'\n"


@pytest.mark.parametrize("text, says", [
    (CORNER + "temp = 25\n", "corner 1 lacks vdd"),
    (CORNER + "vdd = -1\ntemp = 25\n", "has vdd -1"),
    (CORNER + "vdd = 1.2\ntemp = 'hot'\n", "has temp 'hot', which is no number"),
    (CORNER + "vdd = true\ntemp = 25\n", "has vdd True, which is no number"),
    ("corner = 3\n", "no \\[\\[corner\\]\\]"),
    ("corner = [3]\n", "corner 1 is not a table"),
    ("kind = 'cells'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]\n", "not a TOML limits"),
])
def test_bad_corners_fail(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=says):
        characterise.read_corners(path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_corners(tmp_path / "missing.toml")


def test_the_kit_grid_and_thresholds_are_read():
    grid = characterise.kit_setup(characterise.spice.kit_folder(), TYPICAL)
    assert grid.slews[0] == pytest.approx(18.6e-12) and len(grid.slews) == 7
    assert grid.loads[-1] == pytest.approx(0.3e-12) and len(grid.loads) == 7
    assert grid.thresholds["slew_lower_threshold_pct_rise"] == 20


TEMPLATE = """\
  {kind} ({name}) {{
    index_1 ("0.1, 1");
    index_2 ("{loads}");
  }}
"""


def kit_liberty(tmp_path, power_loads="0.001, 0.3", derate="1"):
    """A kit folder named nokit whose corner Liberty holds the two templates."""
    kit = tmp_path / "nokit"
    folder = kit / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    header = "".join(f"  {key} : {derate if key == 'slew_derate_from_library' else value};\n"
                     for key, value in THRESHOLDS.items())
    text = ("library (nokit) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n"
            + header
            + TEMPLATE.format(kind="lu_table_template", name=characterise.DELAY_TEMPLATE,
                              loads="0.001, 0.3")
            + TEMPLATE.format(kind="power_lut_template", name=characterise.POWER_TEMPLATE,
                              loads=power_loads)
            + "}\n")
    (folder / f"sg13g2_stdcell_{TYPICAL.name}.lib").write_text(text)
    return kit


def test_a_kit_liberty_is_read_in_seconds_and_farads(tmp_path):
    grid = characterise.kit_setup(kit_liberty(tmp_path), TYPICAL)
    assert grid.slews == pytest.approx((0.1e-9, 1e-9))
    assert grid.loads == pytest.approx((1e-15, 0.3e-12))


def test_templates_with_different_grids_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="have different index grids"):
        characterise.kit_setup(kit_liberty(tmp_path, power_loads="0.001, 0.2"), TYPICAL)


def test_a_derated_slew_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="slew_derate_from_library is 0.5"):
        characterise.kit_setup(kit_liberty(tmp_path, derate="0.5"), TYPICAL)


def test_a_corner_the_kit_has_no_liberty_for_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="corner typ_1p20V_25C: .* no such Liberty"):
        characterise.kit_setup(tmp_path / "nokit", TYPICAL)

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def test_netlist_ports_must_match_the_description(tmp_path):
    cell = describe.load(CASES / "rc_cell.toml")
    assert characterise.netlist_ports(CASES / "rc_cell.spice", cell) == ["A", "X", "VDD", "VSS"]
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt rc_cell A Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="differ from the description"):
        characterise.netlist_ports(wrong, cell)
    with pytest.raises(CharacteriseError, match="cannot read the extracted netlist"):
        characterise.netlist_ports(tmp_path / "missing.spice", cell)


def test_ports_that_differ_only_in_case_fail(tmp_path):
    ports = [describe.Port("A", "input", "signal"), describe.Port("a", "input", "signal"),
             describe.Port("X", "output", "signal"), describe.Port("VDD", "inout", "power"),
             describe.Port("VSS", "inout", "ground")]
    cell = describe.Description("case.toml", "rc_cell", "case", ports, {"X": "A & a"}, [])
    netlist = tmp_path / "case.spice"
    netlist.write_text(".subckt rc_cell A a X VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="differ only in case"):
        characterise.netlist_ports(netlist, cell)


def test_a_cell_with_no_signal_pin_is_a_filler_or_a_decap(tmp_path):
    cell = describe.load(CASES / "verilog_fill.toml")
    empty, held = tmp_path / "empty.spice", tmp_path / "held.spice"
    empty.write_text(".subckt verilog_fill VDD VSS\nC0 VDD VSS 1e-16\n.ends\n")
    held.write_text(".subckt verilog_fill VDD VSS\n"
                    "X0 VSS VDD VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert characterise.kind_of(cell, empty) == "fill"
    assert characterise.kind_of(cell, held) == "decap"
    assert characterise.kind_of(describe.load(CASES / "rc_cell.toml"), held) is None


def test_the_area_is_read_from_the_lef_outline(tmp_path):
    assert characterise.lef_area(ROOT / "lef" / "glean_xor2_1.lef", "glean_xor2_1") == \
        pytest.approx(3.84 * 3.78)
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO glean_xor2_1\n  SIZE 3.36 BY\n")
    with pytest.raises(CharacteriseError, match="garbled.lef"):
        characterise.lef_area(garbled, "glean_xor2_1")

# ----------------------------------------------------------------------
# The pool
# ----------------------------------------------------------------------

def rc_job_cell(netlist):
    cell = describe.load(CASES / "rc_cell.toml")
    return characterise.Cell(cell, netlist, 1.0, characterise.netlist_ports(netlist, cell))


def test_a_cell_is_characterised_with_a_progress_line(tmp_path):
    lines = []
    models = characterise.characterise([rc_job_cell(CASES / "rc_cell.spice")],
                                       [setup((2.5e-9,), (1e-15,))], tmp_path, 2,
                                       report=lines.append)
    assert [model.name for model in models["typ_1p20V_25C"]] == ["rc_cell"]
    assert lines[0].startswith("characterise: rc_cell at typ_1p20V_25C done, 2 runs")
    (pin,) = models["typ_1p20V_25C"][0].inputs
    assert pin.rise_capacitance == pytest.approx(C_IN, rel=0.01)


def test_a_failed_run_stops_the_cell_naming_its_deck(tmp_path):
    # one worker takes the sweep first, so the leakage run is still queued when it fails
    lines = []
    with pytest.raises(CharacteriseError) as caught:
        characterise.characterise([rc_job_cell(CASES / "rc_cell_stuck.spice")],
                                  [setup((18.6e-12,), (0.3e-12,))], tmp_path, 1,
                                  report=lines.append)
    folder = tmp_path / "typ_1p20V_25C" / "rc_cell"
    deck = folder / "a" / "a.cir"
    assert f"deck {deck}: no value for the delay of the arc A rise to X fall" in str(caught.value)
    assert len(lines) == 1 and "rc_cell at typ_1p20V_25C failed, 2 runs" in lines[0]
    assert not (folder / "leakage").exists()


def test_an_unknown_model_section_names_its_cause(tmp_path):
    corner = decks.Corner("zz_corner", "zz", 1.2, 25)
    grid = decks.Setup(corner, (18.6e-12,), (1e-15,), THRESHOLDS)
    with pytest.raises(CharacteriseError) as caught:
        characterise.characterise([rc_job_cell(CASES / "rc_cell.spice")], [grid], tmp_path, 1,
                                  report=lambda line: None)
    message = str(caught.value)
    assert "ngspice exited with code 1" in message and "mos_zz" in message
    assert message.count("deck ") == 1


def test_the_model_does_not_depend_on_the_order_runs_finish():
    cell = characterise.Cell(describe.load(ROOT / "cells" / "glean_xor2_1.toml"),
                             CASES / "rc_cell.spice", 12.7, [])
    grid = setup((1e-9,), (1e-15,))
    found = decks.sweeps(cell.description)
    results = {}
    for number, sweep in enumerate(found):
        points = {}
        for edge in decks.EDGES:
            delay = (number + 1) * (2 if edge == "rise" else 3) * 1e-11
            ((output, change),) = sweep.changes
            start, finish = (0.0, 1.2) if decks.follows(change, edge) == "rise" else (1.2, 0.0)
            charge = 2e-15 if edge == "rise" else -2e-15
            points[edge, 0, 0] = tables.Point(1e-9, 5e-15 * (number + 1), charge,
                                              {output: tables.Edge(delay, delay / 2, start,
                                                                   finish)})
        results[sweep] = points
    leakage = {f"{kind}_{number}": 1e-10 * (number + 1) for kind in "pl" for number in range(4)}

    texts = []
    for order in (found, found[::-1]):
        done = {"leakage": leakage, **{sweep: results[sweep] for sweep in order}}
        model = characterise.assemble(cell, grid, done)
        header = liberty.Header(TYPICAL, THRESHOLDS, grid.slews, grid.loads, "delay",
                                "power", "test", ["none"])
        texts.append(liberty.library_text(header, [model]))
    assert texts[0] == texts[1]
    assert texts[0].index('when : "!B"') < texts[0].index('when : "B"')

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(tmp_path, *extra):
    return characterise.main([*extra, "--limits", str(LIMITS), "--extracted", str(CASES),
                              "--lef", str(tmp_path), "--out", str(tmp_path / "lib")])


def test_the_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    code = characterise.main([str(CASES / "rc_cell.toml"), "--limits", str(LIMITS),
                              "--extracted", str(tmp_path), "--out", str(tmp_path / "lib")])
    assert code == 1
    assert "cannot read the extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_the_command_line_refuses_no_workers_and_a_cell_given_twice(tmp_path, capsys):
    rc = str(CASES / "rc_cell.toml")
    assert main(tmp_path, rc, "--workers", "0") == 1
    assert "--workers 0 is less than one" in capsys.readouterr().err
    assert main(tmp_path, rc, rc) == 1
    assert "rc_cell is given twice" in capsys.readouterr().err
    assert main(tmp_path) == 1
    assert "no cell description is given" in capsys.readouterr().err


def test_the_command_line_lists_the_corners(capsys):
    assert characterise.main(["--limits", str(LIMITS), "--corners"]) == 0
    assert capsys.readouterr().out == "typ_1p20V_25C slow_1p08V_125C\n"
