# ----------------------------------------------------------------------
# test_decks.py    Characterisation decks on cells of known R and C
# ----------------------------------------------------------------------

import math

import pytest
from setups import C_IN, C_OUT, CASES, R_DOWN, R_UP, ROOT, THRESHOLDS, setup

from glean import characterise, decks, describe, spice, tables
from glean.decks import CharacteriseError, Sweep

LOAD = 0.3e-12

# thresholds that differ by edge, so that a rise figure taken for a fall one shows
UNEVEN = dict(THRESHOLDS,
              input_threshold_pct_rise=40, input_threshold_pct_fall=40,
              output_threshold_pct_rise=40, output_threshold_pct_fall=60,
              slew_lower_threshold_pct_rise=10, slew_upper_threshold_pct_rise=90,
              slew_lower_threshold_pct_fall=30, slew_upper_threshold_pct_fall=70)


def run_sweep(tmp_path, netlist, grid):
    cell = describe.load(CASES / "rc_cell.toml")
    ports = characterise.netlist_ports(netlist, cell)
    sweep = decks.sweeps(cell)[0]
    text = decks.sweep_deck(cell, grid, netlist, ports, sweep)
    lines = spice.run_deck(spice.kit_folder(), tmp_path, "rc", text)
    names = decks.sweep_names(grid, sweep)
    values = decks.read_values("rc", lines, names, names.get)
    return sweep, tables.sweep_points(grid, sweep, values, "rc")

# ----------------------------------------------------------------------
# Against a hand calculation
# ----------------------------------------------------------------------

def test_delay_slew_charge_and_energy_of_an_rc_cell(tmp_path):
    grid = setup((18.6e-12,), (LOAD,))
    sweep, points = run_sweep(tmp_path, CASES / "rc_cell.spice", grid)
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
    up = tables.internal_energy(grid, rising, LOAD, 0.0)
    down = tables.internal_energy(grid, falling, LOAD, 0.0)
    assert up == pytest.approx(C_OUT * 1.2 ** 2, rel=0.03)
    assert abs(down) < 0.01 * C_OUT * 1.2 ** 2


def test_uneven_thresholds_on_a_grid_of_two_slews_and_three_loads(tmp_path):
    slews, loads = (18.6e-12, 1e-9), (1e-15, 10e-15, 0.1e-12)
    grid = setup(slews, loads, UNEVEN)
    _, points = run_sweep(tmp_path, CASES / "rc_cell.spice", grid)

    for i, j in [(i, j) for i in range(2) for j in range(3)]:
        up, down = R_UP * (loads[j] + C_OUT), R_DOWN * (loads[j] + C_OUT)
        rise_ramp, fall_ramp = slews[i] / 0.8, slews[i] / 0.4

        # A crosses 40 % a tenth of its ramp before (rising) or after (falling) the
        # switches turn at 0.6 V; X is timed at 60 % falling and 40 % rising. The switches
        # turn on a time step, so a delay may be off by one step.
        step = grid.step(loads[j])
        falling, rising = points["rise", i, j].outputs["X"], points["fall", i, j].outputs["X"]
        assert falling.delay == pytest.approx(0.1 * rise_ramp + down * math.log(1 / 0.6),
                                              rel=0.01, abs=step)
        assert rising.delay == pytest.approx(up * math.log(1 / 0.6) - 0.1 * fall_ramp,
                                             rel=0.01, abs=step)
        assert falling.slew == pytest.approx(down * math.log(7 / 3), rel=0.01, abs=step)
        assert rising.slew == pytest.approx(up * math.log(9), rel=0.01, abs=step)


def test_leakage_counts_every_source_in_each_state(tmp_path):
    cell = describe.load(CASES / "rc_cell.toml")
    netlist = CASES / "rc_cell_leaky.spice"
    grid = setup((18.6e-12,), (LOAD,))
    text = decks.leakage_deck(cell, grid, netlist, characterise.netlist_ports(netlist, cell))
    lines = spice.run_deck(spice.kit_folder(), tmp_path, "leakage", text)
    names = decks.leakage_names(cell)
    values = decks.read_values("leakage", lines, names, names.get)

    # 12 Mohm across the rails, and 24 Mohm from A to VSS that A's source feeds when high
    rail, pin = 1.2 ** 2 / 12e6, 1.2 ** 2 / 24e6
    assert values["p_0"] == pytest.approx(rail, rel=0.001)
    assert values["p_1"] == pytest.approx(rail + pin, rel=0.001)
    assert values["l_0"] == pytest.approx(rail, rel=0.001)
    assert values["l_1"] == pytest.approx(rail, rel=0.001)

# ----------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------

def test_an_output_that_never_crosses_half_names_the_arc(tmp_path):
    with pytest.raises(CharacteriseError) as caught:
        run_sweep(tmp_path, CASES / "rc_cell_stuck.spice", setup((18.6e-12,), (LOAD,)))
    message = str(caught.value)
    assert "deck rc" in message
    assert "the delay of the arc A rise to X fall where no other input" in message
    assert "slew 0.0186 ns and load 0.3 pF" in message


def test_a_run_whose_currents_never_die_down_fails(tmp_path):
    # the rails of rc_cell_drain leak 1.2 uA, above the 1 uA at which a run may end
    with pytest.raises(CharacteriseError, match="did not settle in 50 ns"):
        run_sweep(tmp_path, CASES / "rc_cell_drain.spice", setup((18.6e-12,), (1e-15,)))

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


def test_the_step_is_finer_under_a_light_load():
    grid = setup((18.6e-12,), (1e-15,))
    assert grid.step(1e-15) == 2e-12 and grid.step(10e-15) == 10e-12
