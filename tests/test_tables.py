# ----------------------------------------------------------------------
# test_tables.py    Liberty tables from the points of each sweep
# ----------------------------------------------------------------------

import itertools

import pytest
from setups import setup

from glean import decks, describe, liberty, tables
from glean.decks import CharacteriseError
from glean.tables import Edge, Leakage, Point, State

# ----------------------------------------------------------------------
# A two-input XOR whose ports come B first, on a grid of one slew and two loads
# ----------------------------------------------------------------------

PORTS = [describe.Port("B", "input", "signal"), describe.Port("A", "input", "signal"),
         describe.Port("X", "output", "signal"), describe.Port("VDD", "inout", "power"),
         describe.Port("VSS", "inout", "ground")]
XOR   = describe.Description("xor.toml", "xor", "XOR", PORTS, {"X": "A ^ B"}, ["A"])
GRID  = setup((1e-10, 1e-9), (1e-15, 2e-15))
CELLS = [(i, j) for i in range(2) for j in range(2)]


def delay(number, edge, i, j):
    """A distinct delay for each sweep, input edge, slew and load."""
    return (100 * (number + 1) + (10 if edge == "rise" else 20) + 4 * i + j) * 1e-12


def table(number, edge, scale=1.0):
    return [[delay(number, edge, i, j) * scale for j in range(2)] for i in range(2)]


def synthetic_results():
    """Points of every sweep of XOR. At the lightest load the charge is 3 fF over swing
    on a rising input and 5 fF on a falling one (7 fF at the other load), and the supply
    gives 10 fJ beyond the load on every edge."""
    results = []
    for number, sweep in enumerate(decks.sweeps(XOR)):
        points = {}
        for edge, (i, j) in itertools.product(decks.EDGES, CELLS):
            ((output, change),) = sweep.changes
            final = decks.follows(change, edge)
            start, finish = (0.0, 1.2) if final == "rise" else (1.2, 0.0)
            charge = (3e-15 if edge == "rise" else -5e-15) if j == 0 else 7e-15
            energy = 10e-15 + (GRID.loads[j] * 1.2 * 1.2 if final == "rise" else 0.0)
            points[edge, i, j] = Point(1e-9, energy, charge * 1.2,
                                       {output: Edge(delay(number, edge, i, j),
                                                     delay(number, edge, i, j) / 2,
                                                     start, finish)})
        results.append((sweep, points))
    return results


def leakage():
    """1 uW from VDD with B low and 3 uW with B high; inputs held high add to the total."""
    found = {}
    for a in (0, 1):
        for b in (0, 1):
            supply = 3e-6 if b else 1e-6
            found[(("A", a), ("B", b))] = Leakage(supply + 1e-7 * (a + b), supply)
    return found


def model():
    return tables.cell_model(XOR, GRID, synthetic_results(), leakage(), 5.0)


def group(arcs, related, side):
    (found,) = [arc for arc in arcs if arc.related == related and arc.side == side]
    return found


def test_each_output_edge_takes_the_input_edge_that_makes_it():
    (output,) = model().outputs
    numbers = {(sweep.pin, sweep.side): number
               for number, sweep in enumerate(decks.sweeps(XOR))}

    # with B low, A and X move together; with B high, X rises when A falls
    low = group(output.timing, "A", (("B", 0),))
    high = group(output.timing, "A", (("B", 1),))
    number = numbers["A", (("B", 0),)]
    assert low.sense == "positive_unate"
    assert low.cell_rise == table(number, "rise")
    assert low.cell_fall == table(number, "fall")
    assert low.rise_transition == table(number, "rise", 0.5)
    number = numbers["A", (("B", 1),)]
    assert high.sense == "negative_unate"
    assert high.cell_rise == table(number, "fall")
    assert high.cell_fall == table(number, "rise")
    assert high.fall_transition == table(number, "rise", 0.5)
    assert group(output.timing, "A", ()).sense == "non_unate"


def test_energy_is_the_supply_less_leakage_and_the_load():
    (output,) = model().outputs

    # B low: leakage 1 uW before and after, 1 fJ over the 1 ns run; B high: 3 fJ
    assert group(output.power, "A", (("B", 0),)).rise_power == [[pytest.approx(9e-15)] * 2] * 2
    assert group(output.power, "A", (("B", 1),)).fall_power == [[pytest.approx(7e-15)] * 2] * 2

    # A held low or high: B's edge moves B's own leakage from 1 uW to 3 uW, 2 fJ on average
    assert group(output.power, "B", (("A", 0),)).rise_power == [[pytest.approx(8e-15)] * 2] * 2


def test_two_outputs_that_move_together_share_the_energy():
    point = Point(1e-9, 100e-15, 0.0, {"S": Edge(1e-10, 1e-10, 0.0, 1.2),
                                       "CO": Edge(1e-10, 1e-10, 1.2, 0.0)})

    # 100 fJ less 1 uW over 1 ns, less 10 fF charged to 1.2 V from 1.2 V, over two outputs
    energy = tables.internal_energy(GRID, point, 10e-15, 1e-6)
    assert energy == pytest.approx((100e-15 - 1e-15 - 10e-15 * 1.2 * 1.2) / 2)


def test_pin_capacitance_is_the_charge_of_each_edge_over_the_swing():
    pins = {pin.name: pin for pin in model().inputs}
    assert pins["A"].rise_capacitance == pytest.approx(3e-15)
    assert pins["A"].fall_capacitance == pytest.approx(5e-15)
    assert pins["A"].diffusion and not pins["B"].diffusion
    assert pins["A"].max_transition == 1e-9
    assert model().outputs[0].min_capacitance == 1e-15


def test_a_charge_of_the_wrong_sign_fails():
    results = synthetic_results()
    for _, points in results:
        for place, point in points.items():
            points[place] = point._replace(charge=-point.charge)
    with pytest.raises(CharacteriseError, match="B: the rise charge over swing is -3e-15 F"):
        tables.cell_model(XOR, GRID, results, leakage(), 5.0)


def test_leakage_states_are_the_total_from_every_source():
    assert model().leakage[-1] == ((("A", 1), ("B", 1)), pytest.approx(3.2e-6))

# ----------------------------------------------------------------------
# Side states and the groups without a condition
# ----------------------------------------------------------------------

def state_tables(rise, fall, rise_slew, fall_slew, rise_power, fall_power):
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise_slew,
            "fall_transition": fall_slew, "rise_power": rise_power, "fall_power": fall_power}


# two states on a grid of one slew and two loads; each is slower at one load
LOW  = State((("B", 0),), "positive_unate",
             state_tables([[2.0, 5.0]], [[7.0, 1.0]], [[20.0, 50.0]], [[70.0, 10.0]],
                          [[0.2, 0.5]], [[0.7, 0.1]]))
HIGH = State((("B", 1),), "negative_unate",
             state_tables([[3.0, 4.0]], [[6.0, 2.0]], [[30.0, 40.0]], [[60.0, 20.0]],
                          [[0.3, 0.4]], [[0.6, 0.2]]))
POINTS = [(0, 0), (0, 1)]


@pytest.mark.parametrize("found", [[LOW, HIGH], [HIGH, LOW]])
def test_the_arc_without_when_takes_the_slower_state_and_its_slew(found):
    arcs = tables.arc_groups("A", found, POINTS)
    assert [arc.side for arc in arcs] == [found[0].side, found[1].side, ()]
    slowest = arcs[-1]
    assert slowest.sense == "non_unate"
    assert slowest.cell_rise == [[3.0, 5.0]]
    assert slowest.rise_transition == [[30.0, 50.0]]
    assert slowest.cell_fall == [[7.0, 2.0]]
    assert slowest.fall_transition == [[70.0, 20.0]]


@pytest.mark.parametrize("found", [[LOW, HIGH], [HIGH, LOW]])
def test_energy_without_when_is_that_of_the_slowest_state_over_the_grid(found):
    # the delays add up to 15 with B low and to 15.5 with B high, though B low is the
    # slower at the first load
    slow = State(HIGH.side, HIGH.sense, dict(HIGH.tables, cell_rise=[[2.5, 5.0]]))
    states = [slow if state is HIGH else state for state in found]
    groups = tables.power_groups("A", states)
    assert [group.side for group in groups] == [states[0].side, states[1].side, ()]
    assert groups[-1].rise_power == [[0.3, 0.4]]
    assert groups[-1].fall_power == [[0.6, 0.2]]


def test_one_sensitising_state_gives_one_group_without_when():
    arcs = tables.arc_groups("A", [LOW], POINTS)
    assert len(arcs) == 1 and arcs[0].side == () and arcs[0].sense == "positive_unate"
    assert len(tables.power_groups("A", [LOW])) == 1

# ----------------------------------------------------------------------
# Largest load
# ----------------------------------------------------------------------

def slew_arc(rise_last, fall_middle=1.0e-9):
    rise = [[0.1e-9, 1.0e-9, rise_last], [0.2e-9, 1.1e-9, rise_last]]
    fall = [[0.1e-9, fall_middle, 1.0e-9], [0.2e-9, 1.0e-9, 1.0e-9]]
    return liberty.TimingArc("A", "positive_unate", (), rise, rise, fall, fall)


def load_grid():
    return setup((0.1e-9, 2.5e-9), (1e-15, 0.1e-12, 0.3e-12))


def test_max_capacitance_is_the_last_load_whose_slew_stays_inside_the_grid():
    assert tables.max_load(load_grid(), "X", [slew_arc(2.5e-9)]) == 0.3e-12
    assert tables.max_load(load_grid(), "X", [slew_arc(2.5e-9 + 1e-15)]) == 0.1e-12


def test_a_fall_slew_past_the_grid_at_a_middle_load_ends_the_loads_there():
    assert tables.max_load(load_grid(), "X", [slew_arc(1.0e-9, 2.5e-9 + 1e-15)]) == 1e-15


def test_a_slew_past_the_grid_at_the_lightest_load_fails():
    table = [[2.6e-9, 2.7e-9, 2.8e-9], [2.6e-9, 2.7e-9, 2.8e-9]]
    arc = liberty.TimingArc("A", "positive_unate", (), table, table, table, table)
    with pytest.raises(CharacteriseError, match="lightest load"):
        tables.max_load(load_grid(), "X", [arc])

# ----------------------------------------------------------------------
# The checks on each point
# ----------------------------------------------------------------------

ONE = setup((18.6e-12,), (1e-15,))
SWEEP = decks.Sweep("A", (), (("X", "fall"),))


def values(**changes):
    found = {"t_r_0_0": 1e-9, "e_r_0_0": -1e-14, "q_r_0_0": -1e-15, "d_x_r_0_0": 1e-11,
             "s_x_r_0_0": 1e-11, "u_x_r_0_0": 1.2, "w_x_r_0_0": 0.001,
             "t_f_0_0": 1e-9, "e_f_0_0": -1e-14, "q_f_0_0": 1e-15, "d_x_f_0_0": 1e-11,
             "s_x_f_0_0": 1e-11, "u_x_f_0_0": 0.0, "w_x_f_0_0": 1.199}
    found.update(changes)
    return found


def test_points_read_in_si_units_and_the_supply_energy_positive():
    points = tables.sweep_points(ONE, SWEEP, values(), "deck")
    assert points["rise", 0, 0].energy == pytest.approx(1.2e-14)
    assert points["rise", 0, 0].charge == pytest.approx(1e-15)
    assert points["fall", 0, 0].outputs["X"] == Edge(1e-11, 1e-11, 0.0, 1.199)


def test_an_output_that_starts_off_its_rail_fails():
    # 0.5 % of 1.2 V is 6 mV
    tables.sweep_points(ONE, SWEEP, values(u_x_r_0_0=1.2 - 0.0059), "deck")
    with pytest.raises(CharacteriseError, match="X starts at 1.194 V, not at its 1.2 V rail"):
        tables.sweep_points(ONE, SWEEP, values(u_x_r_0_0=1.2 - 0.0061), "deck")


def test_a_run_that_reached_its_time_limit_fails():
    # a run that has not settled stops at 20 ps + the ramp + 50 ns, the ramp 31 ps here
    limit = ONE.stop(18.6e-12, "fall")
    tables.sweep_points(ONE, SWEEP, values(t_f_0_0=limit - 2 * ONE.step(1e-15)), "deck")
    with pytest.raises(CharacteriseError, match="did not settle in 50 ns"):
        tables.sweep_points(ONE, SWEEP, values(t_f_0_0=limit), "deck")
