# ----------------------------------------------------------------------
# test_fa_probe.py    The adder probe's logic, parse and worst-state checks
# ----------------------------------------------------------------------

import importlib
import itertools
import pathlib

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent

# A B CI against S CO, written out by hand
TRUTH = {
    (0, 0, 0): (0, 0), (0, 0, 1): (1, 0), (0, 1, 0): (1, 0), (0, 1, 1): (0, 1),
    (1, 0, 0): (1, 0), (1, 0, 1): (0, 1), (1, 1, 0): (0, 1), (1, 1, 1): (1, 1),
}


@pytest.fixture
def probe(common):
    return importlib.import_module("fa_inputs")


def transition(probe, common, start, moving):
    return probe.Transition(common.TYPICAL, dict(zip(probe.PINS, start)), moving)

# ----------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------

@pytest.mark.parametrize("state", sorted(TRUTH))
def test_sum_and_carry(probe, state):
    levels = probe.node_levels(*state)

    assert (levels["S"], levels["CO"]) == TRUTH[state]
    assert (levels["SN"], levels["CON"]) == tuple(1 - level for level in TRUTH[state])


def test_carry_mux_inputs(probe):
    # A = 1, B = 0: NOR(A, B) = 0 and NAND(A, B) = 1, H = 1
    levels = probe.node_levels(1, 0, 1)

    assert (levels["NOR"], levels["NAND"], levels["H"], levels["HN"]) == (0, 1, 1, 0)


def test_logic_distance(probe, common):
    values = {f"level_{node.lower()}": level * 1.2
              for node, level in probe.node_levels(1, 1, 0).items()}
    values["level_s"] = 0.06
    values["level_co"] = 1.08

    found = {item.node: item.distance
             for item in probe.logic_levels(common.TYPICAL, (1, 1, 0), values)}

    # S should be 0 V and CO 1.20 V: 0.06 / 1.20 and 0.12 / 1.20
    assert found["S"] == pytest.approx(0.05)
    assert found["CO"] == pytest.approx(0.10)
    assert found["H"] == 0

# ----------------------------------------------------------------------
# Excursion figures and worst states
# ----------------------------------------------------------------------

def test_transitions_cover_every_state(probe, common):
    found = probe.transitions(common.TYPICAL)
    pairs = {(item.moving, item.start[item.moving[1]]) for item in found
             if len(item.moving) == 2}

    assert len(found) == 24
    assert pairs == {(moving, level) for moving in itertools.combinations(probe.PINS, 2)
                     for level in (0, 1)}


def test_excursion_of_each_window(probe, common):
    step = transition(probe, common, (0, 1, 1), ("a",))
    values = {"high_b_1": 1.2, "low_b_1": 1.17, "high_b_2": 1.2, "low_b_2": 1.08,
              "high_ci_1": 1.23, "low_ci_1": 1.2, "high_ci_2": 1.2, "low_ci_2": 1.2,
              "s_1": 1.2, "co_1": 1.2, "s_2": 0.0, "co_2": 1.2}

    found = {(item.static, item.moving): item for item in probe.excursions(step, values)}

    # B held high: 0.03 / 1.20 while A rises from 011, 0.12 / 1.20 while it falls from 111
    assert found[("b", (("a", "rise"),))].value == pytest.approx(0.025)
    assert found[("b", (("a", "fall"),))].value == pytest.approx(0.10)
    assert found[("b", (("a", "fall"),))].before == "111"
    assert found[("ci", (("a", "rise"),))].value == pytest.approx(0.025)


def test_excursion_wrong_output(probe, common):
    step = transition(probe, common, (0, 1, 1), ("a",))
    values = {"high_b_1": 1.2, "low_b_1": 1.2, "high_b_2": 1.2, "low_b_2": 1.2,
              "high_ci_1": 1.2, "low_ci_1": 1.2, "high_ci_2": 1.2, "low_ci_2": 1.2,
              "s_1": 0.0, "co_1": 1.2, "s_2": 0.0, "co_2": 1.2}

    with pytest.raises(common.ProbeError, match="excursion_tt_011_a: S after window 1"):
        probe.excursions(step, values)


@pytest.mark.parametrize("order", [(0.06, 0.09), (0.09, 0.06)])
def test_worst_either_order(probe, order):
    found = [probe.Excursion("ss", "b", 1, "111", (("a", "fall"),), value, f"deck{k}")
             for k, value in enumerate(order)]
    found.append(probe.Excursion("tt", "b", 1, "111", (("a", "fall"),), 0.2, "other"))

    assert probe.worst_excursion(found, "ss", "b").value == 0.09


def test_worst_of_nothing(probe, common):
    with pytest.raises(common.ProbeError):
        probe.worst_excursion([], "tt", "ci")


def test_missing_excursion(probe, common):
    with pytest.raises(common.ProbeError, match="no excursion of b at tt"):
        probe.find_excursion([], "tt", "b", "111", (("a", "fall"),))


def test_garbled_log(probe, common):
    step = transition(probe, common, (0, 1, 1), ("a",))
    windows = {1: "from=1n to=11n", 2: "from=11n to=21n"}
    measures = probe.excursion_measures(step, windows, {1: 11e-9, 2: 21e-9})
    lines = [f"{measure} = 1.2" for measure in measures][:-1] + ["co_2 = 1,2"]

    with pytest.raises(common.SpiceError, match="no readable result for co_2"):
        common.read_measures("excursion_tt_011_a", lines, measures)

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def test_schematic(probe, common):
    cell = common.read_cell(ROOT / "cells" / "glean_fa_1.spice", "glean_fa_1")
    outputs = {"XP_SO", "XN_SO", "XP_CO", "XN_CO"}

    assert len(cell.devices) == 28
    assert cell.pins == {"A": "I", "B": "I", "CI": "I", "S": "O", "CO": "O",
                         "VDD": "B", "VSS": "B"}
    for device in cell.devices:
        nanometres = device.width * 1e9
        assert nanometres >= 300 and round(nanometres) % 5 == 0
        if device.name in outputs:
            assert nanometres == pytest.approx(1120 if device.model == "sg13_lv_pmos" else 740)
    for node in probe.INTERNAL:
        common.require_node(cell, node)
