# ----------------------------------------------------------------------
# test_characterise.py    Characteriser decks, tables and their failures
# ----------------------------------------------------------------------

import math
import pathlib

import pytest

from glean import characterise, decks, describe, liberty, spice, tables
from glean.decks import CharacteriseError, Corner, Setup, Sweep

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "glean.limits.toml"

THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1}
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)

# rc_cell: 2 kohm up, 5 kohm down, 5 fF on A and 2 fF on X
R_UP, R_DOWN, C_IN, C_OUT = 2e3, 5e3, 5e-15, 2e-15
LOAD = 0.3e-12


def rc_setup():
    return Setup(TYPICAL, (18.6e-12,), (LOAD,), THRESHOLDS)


def run_sweep(tmp_path, netlist, setup):
    cell = describe.load(CASES / "rc_cell.toml")
    ports = characterise.netlist_ports(netlist, cell)
    sweep = decks.sweeps(cell)[0]
    text = decks.sweep_deck(cell, setup, netlist, ports, sweep)
    lines = spice.run_deck(spice.kit_folder(), tmp_path, "rc", text)
    names = decks.sweep_names(setup, sweep)
    values = decks.read_values("rc", lines, names, names.get)
    return sweep, tables.sweep_points(setup, sweep, values, "rc")

# ----------------------------------------------------------------------
# Against a hand calculation
# ----------------------------------------------------------------------

def test_delay_slew_charge_and_energy_of_an_rc_cell(tmp_path):
    setup = rc_setup()
    sweep, points = run_sweep(tmp_path, CASES / "rc_cell.spice", setup)
    assert sweep.changes == (("X", "fall"),)
    load = LOAD + C_OUT

    # A falling closes the 2 kohm pull-up, so X rises; A rising pulls X down through 5 kohm
    rising, falling = points["fall", 0, 0], points["rise", 0, 0]
    assert rising.outputs["X"].delay == pytest.approx(math.log(2) * R_UP * load, rel=0.01)
    assert falling.outputs["X"].delay == pytest.approx(math.log(2) * R_DOWN * load, rel=0.01)
    assert rising.outputs["X"].slew == pytest.approx(math.log(4) * R_UP * load, rel=0.01)
    assert falling.outputs["X"].slew == pytest.approx(math.log(4) * R_DOWN * load, rel=0.01)

    # charge over swing is the 5 fF on A, drawn on the rising edge and returned on the falling
    assert falling.charge / 1.2 == pytest.approx(C_IN, rel=0.01)
    assert rising.charge / 1.2 == pytest.approx(-C_IN, rel=0.01)

    # beyond the load, only the cell's own 2 fF on X takes energy, and only when X rises
    up = tables.internal_energy(setup, rising, LOAD, 0.0)
    down = tables.internal_energy(setup, falling, LOAD, 0.0)
    assert up == pytest.approx(C_OUT * 1.2 ** 2, rel=0.03)
    assert abs(down) < 0.01 * C_OUT * 1.2 ** 2


def test_leakage_counts_every_source_in_each_state(tmp_path):
    cell = describe.load(CASES / "rc_cell.toml")
    netlist = CASES / "rc_cell_leaky.spice"
    text = decks.leakage_deck(cell, rc_setup(), netlist, characterise.netlist_ports(netlist, cell))
    lines = spice.run_deck(spice.kit_folder(), tmp_path, "leakage", text)
    names = decks.leakage_names(cell)
    values = decks.read_values("leakage", lines, names, names.get)

    # 12 Mohm across the rails, and 24 Mohm from A to VSS that A's source feeds when high
    assert values["p_0"] == pytest.approx(1.2 ** 2 / 12e6, rel=0.001)
    assert values["p_1"] == pytest.approx(1.2 ** 2 / 12e6 + 1.2 ** 2 / 24e6, rel=0.001)


def test_an_output_that_never_crosses_half_names_the_arc(tmp_path):
    with pytest.raises(CharacteriseError) as caught:
        run_sweep(tmp_path, CASES / "rc_cell_stuck.spice", rc_setup())
    message = str(caught.value)
    assert "deck rc" in message
    assert "the delay of the arc A rise to X fall where no other input" in message
    assert "slew 0.0186 ns and load 0.3 pF" in message

# ----------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------

NAMES = {"d_x_r_0_0": "the delay of the arc A rise to X fall", "t_r_0_0": "the end time"}


def test_values_are_read_by_name():
    lines = ["d_x_r_0_0           =  6.433500e-11 targ=  1.07e-09 trig=  1.01e-09",
             "t_r_0_0 = 1.750000e-10", "doAnalyses: pause requested"]
    assert decks.read_values("deck", lines, NAMES, NAMES.get) == {
        "d_x_r_0_0": 6.4335e-11, "t_r_0_0": 1.75e-10}


@pytest.mark.parametrize("lines, says", [
    (["d_x_r_0_0 = nan", "t_r_0_0 = 1e-10"], "the delay of the arc A rise to X fall reads"),
    (["d_x_r_0_0 = 1e-10 targ=", "t_r_0_0 = garbage"], "the end time reads"),
    (["t_r_0_0 = 1e-10"], "no value for the delay of the arc A rise to X fall"),
    ([], "no value for the delay of the arc A rise to X fall and 1 more"),
    (["d_x_r_0_0 = 1e-10", "t_r_0_0 = 1e-10", "Error: no such vector vvdd"],
     "ngspice reports 'Error: no such vector vvdd'"),
    (["d_x_r_0_0 = 1e-10", "d_x_r_0_0 = 2e-10", "t_r_0_0 = 1e-10"], "reported twice"),
])
def test_a_garbled_or_short_log_fails(lines, says):
    with pytest.raises(CharacteriseError, match="deck build/x.cir") as caught:
        decks.read_values("build/x.cir", lines, NAMES, NAMES.get)
    assert says in str(caught.value)

# ----------------------------------------------------------------------
# Side states and the arc without a condition
# ----------------------------------------------------------------------

def state_tables(rise, fall, rise_slew, fall_slew, rise_power, fall_power):
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise_slew,
            "fall_transition": fall_slew, "rise_power": rise_power, "fall_power": fall_power}


# two states on a grid of one slew and two loads; each is slower at one load
LOW  = ((("B", 0),), "positive_unate", state_tables([[2.0, 5.0]], [[7.0, 1.0]], [[20.0, 50.0]],
                                              [[70.0, 10.0]], [[0.2, 0.5]], [[0.7, 0.1]]))
HIGH = ((("B", 1),), "negative_unate", state_tables([[3.0, 4.0]], [[6.0, 2.0]], [[30.0, 40.0]],
                                              [[60.0, 20.0]], [[0.3, 0.4]], [[0.6, 0.2]]))
GRID = [(0, 0), (0, 1)]


@pytest.mark.parametrize("found", [[LOW, HIGH], [HIGH, LOW]])
def test_the_arc_without_when_takes_the_slower_state_and_its_slew(found):
    arcs = tables.arc_groups("A", found, GRID)
    assert [arc.side for arc in arcs] == [found[0][0], found[1][0], ()]
    slowest = arcs[-1]
    assert slowest.sense == "non_unate"
    assert slowest.cell_rise == [[3.0, 5.0]]
    assert slowest.rise_transition == [[30.0, 50.0]]
    assert slowest.cell_fall == [[7.0, 2.0]]
    assert slowest.fall_transition == [[70.0, 20.0]]


@pytest.mark.parametrize("found", [[LOW, HIGH], [HIGH, LOW]])
def test_energy_without_when_is_the_state_slowest_in_rise_and_fall(found):
    # rise plus fall delay is 10 against 9 at the first load and 2 against 6 at the second
    low = dict(LOW[2], cell_rise=[[2.0, 1.0]], cell_fall=[[8.0, 1.0]])
    high = dict(HIGH[2], cell_rise=[[3.0, 4.0]], cell_fall=[[6.0, 2.0]])
    states = [(LOW[0], LOW[1], low), (HIGH[0], HIGH[1], high)]
    if found[0] is HIGH:
        states.reverse()
    groups = tables.power_groups("A", states, GRID)
    assert groups[-1].side == ()
    assert groups[-1].rise_power == [[0.2, 0.4]]
    assert groups[-1].fall_power == [[0.7, 0.2]]


def test_one_sensitising_state_gives_one_arc_without_when():
    arcs = tables.arc_groups("A", [LOW], GRID)
    assert len(arcs) == 1 and arcs[0].side == () and arcs[0].sense == "positive_unate"
    assert len(tables.power_groups("A", [LOW], GRID)) == 1


def max_load_setup():
    return Setup(TYPICAL, (0.1e-9, 2.5e-9), (1e-15, 0.1e-12, 0.3e-12), THRESHOLDS)


def slew_arc(last):
    table = [[0.1e-9, 1.0e-9, last], [0.2e-9, 1.1e-9, last]]
    return liberty.TimingArc("A", "positive_unate", (), table, table, table, table)


def test_max_capacitance_is_the_last_load_whose_slew_stays_inside_the_grid():
    setup = max_load_setup()
    assert tables.max_load(setup, "X", [slew_arc(2.5e-9)]) == 0.3e-12
    assert tables.max_load(setup, "X", [slew_arc(2.5e-9 + 1e-15)]) == 0.1e-12


def test_a_slew_past_the_grid_at_the_lightest_load_fails():
    table = [[2.6e-9, 2.7e-9, 2.8e-9], [2.6e-9, 2.7e-9, 2.8e-9]]
    arc = liberty.TimingArc("A", "positive_unate", (), table, table, table, table)
    with pytest.raises(CharacteriseError, match="lightest load"):
        tables.max_load(max_load_setup(), "X", [arc])

# ----------------------------------------------------------------------
# Sensitising states of the cells
# ----------------------------------------------------------------------

def test_the_xor_has_two_states_for_each_input():
    found = decks.sweeps(describe.load(ROOT / "cells" / "glean_xor2_1.toml"))
    assert [(sweep.pin, sweep.side, sweep.changes) for sweep in found] == [
        ("A", (("B", 0),), (("X", "rise"),)), ("A", (("B", 1),), (("X", "fall"),)),
        ("B", (("A", 0),), (("X", "rise"),)), ("B", (("A", 1),), (("X", "fall"),))]


def test_the_adder_switches_carry_only_where_the_other_inputs_differ():
    found = decks.sweeps(describe.load(ROOT / "cells" / "glean_fa_1.toml"))
    assert len(found) == 12
    carry = {(sweep.pin, sweep.side) for sweep in found if dict(sweep.changes).get("CO")}
    assert carry == {("A", (("B", 0), ("CI", 1))), ("A", (("B", 1), ("CI", 0))),
                     ("B", (("A", 0), ("CI", 1))), ("B", (("A", 1), ("CI", 0))),
                     ("CI", (("A", 0), ("B", 1))), ("CI", (("A", 1), ("B", 0)))}
    assert all(dict(sweep.changes).get("S") for sweep in found)
    assert Sweep("CI", (("A", 1), ("B", 0)), ()).name == "ci_a1_b0"


def test_a_toggle_that_moves_no_output_is_refused():
    ports = [describe.Port("A", "input", "signal"), describe.Port("B", "input", "signal"),
             describe.Port("X", "output", "signal"), describe.Port("VDD", "inout", "power"),
             describe.Port("VSS", "inout", "ground")]
    cell = describe.Description("and.toml", "and2", "AND", ports, {"X": "A & B"}, [])
    with pytest.raises(CharacteriseError, match="A toggles no output where B = 0"):
        decks.sweeps(cell)

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_the_locked_corners_are_read():
    corners = characterise.read_corners(LIMITS)
    assert [(corner.name, corner.section, corner.vdd, corner.temperature)
            for corner in corners] == [("typ_1p20V_25C", "mos_tt", 1.2, 25.0),
                                       ("slow_1p08V_125C", "mos_ss", 1.08, 125.0)]


@pytest.mark.parametrize("text, says", [
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\ntemp = 25\n", "lacks vdd"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = -1\ntemp = 25\n", "has vdd -1"),
    ("kind = 'cells'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]\n", "not a TOML limits"),
])
def test_bad_corners_fail(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=says):
        characterise.read_corners(path)
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_corners(tmp_path / "missing.toml")


def test_netlist_ports_must_match_the_description(tmp_path):
    cell = describe.load(CASES / "rc_cell.toml")
    assert characterise.netlist_ports(CASES / "rc_cell.spice", cell) == ["A", "X", "VDD", "VSS"]
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt rc_cell A Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="differ from the description"):
        characterise.netlist_ports(wrong, cell)
    with pytest.raises(CharacteriseError, match="cannot read the extracted netlist"):
        characterise.netlist_ports(tmp_path / "missing.spice", cell)


def test_the_area_is_read_from_the_lef_outline(tmp_path):
    assert characterise.lef_area(ROOT / "lef" / "glean_xor2_1.lef", "glean_xor2_1") == \
        pytest.approx(3.36 * 3.78)
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO glean_xor2_1\n  SIZE 3.36 BY\n")
    with pytest.raises(CharacteriseError, match="garbled.lef"):
        characterise.lef_area(garbled, "glean_xor2_1")

# ----------------------------------------------------------------------
# The pool and the command line
# ----------------------------------------------------------------------

def rc_job_cell(netlist):
    cell = describe.load(CASES / "rc_cell.toml")
    return characterise.Cell(cell, netlist, 1.0, characterise.netlist_ports(netlist, cell))


def test_a_cell_is_characterised_with_a_progress_line(tmp_path):
    lines = []
    setup = Setup(TYPICAL, (2.5e-9,), (1e-15,), THRESHOLDS)
    models = characterise.characterise([rc_job_cell(CASES / "rc_cell.spice")], [setup],
                                       tmp_path, 2, report=lines.append)
    assert [model.name for model in models["typ_1p20V_25C"]] == ["rc_cell"]
    assert lines[0].startswith("characterise: rc_cell at typ_1p20V_25C done, 2 runs")
    (pin,) = models["typ_1p20V_25C"][0].inputs
    assert pin.rise_capacitance == pytest.approx(C_IN, rel=0.01)


def test_a_failed_run_stops_the_cell_naming_its_deck(tmp_path):
    lines = []
    with pytest.raises(CharacteriseError) as caught:
        characterise.characterise([rc_job_cell(CASES / "rc_cell_stuck.spice")], [rc_setup()],
                                  tmp_path, 2, report=lines.append)
    deck = tmp_path / "typ_1p20V_25C" / "rc_cell" / "a" / "a.cir"
    assert f"deck {deck}: no value for the delay of the arc A rise to X fall" in str(caught.value)
    assert lines == [line for line in lines if "rc_cell at typ_1p20V_25C failed" in line] != []


def test_the_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    code = characterise.main([str(CASES / "rc_cell.toml"), "--limits", str(LIMITS),
                              "--extracted", str(tmp_path), "--out", str(tmp_path / "lib")])
    assert code == 1
    assert "cannot read the extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()
    assert characterise.main([str(CASES / "rc_cell.toml"), "--limits", str(LIMITS),
                              "--workers", "0"]) == 1


def test_the_model_does_not_depend_on_the_order_runs_finish():
    cell = characterise.Cell(describe.load(ROOT / "cells" / "glean_xor2_1.toml"),
                             ROOT / "tests" / "cases" / "rc_cell.spice", 12.7, [])
    setup = Setup(TYPICAL, (1e-9,), (1e-15,), THRESHOLDS)
    found = decks.sweeps(cell.description)
    results = {}
    for number, sweep in enumerate(found):
        points = {}
        for edge in decks.EDGES:
            delay = (number + 1) * (2 if edge == "rise" else 3) * 1e-11
            (output, change), = sweep.changes
            final = change if edge == "rise" else decks.opposite(change)
            start, finish = (0.0, 1.2) if final == "rise" else (1.2, 0.0)
            points[edge, 0, 0] = tables.Point(1e-9, 5e-15 * (number + 1), 2e-15,
                                              {output: tables.Edge(delay, delay / 2, start,
                                                                   finish)})
        results[sweep] = points
    leakage = {f"p_{number}": 1e-10 * (number + 1) for number in range(4)}

    texts = []
    for order in (found, found[::-1]):
        done = {"leakage": leakage, **{sweep: results[sweep] for sweep in order}}
        model = characterise.assemble(cell, setup, done)
        header = liberty.Header(TYPICAL, THRESHOLDS, setup.slews, setup.loads, "delay",
                                "power", "test", ["none"])
        texts.append(liberty.library_text(header, [model]))
    assert texts[0] == texts[1]
    assert texts[0].index('when : "!B"') < texts[0].index('when : "B"')
