# ----------------------------------------------------------------------
# tables.py    Liberty tables of one cell from its characterisation runs
# ----------------------------------------------------------------------

import collections
import itertools

from glean import liberty
from glean.decks import EDGES, LIMIT, SETTLE, CharacteriseError, follows, state_text

Point   = collections.namedtuple("Point", "end energy charge outputs")
Edge    = collections.namedtuple("Edge", "delay slew start finish")
Leakage = collections.namedtuple("Leakage", "total supply")
State   = collections.namedtuple("State", "side sense tables")

# ----------------------------------------------------------------------
# Points of one sweep
# ----------------------------------------------------------------------

def sweep_points(setup, sweep, values, deck):
    """Point values by (edge, i, j). Each output that moves must start at its rail and
    the run must have stopped on settling, not at its time limit."""
    vdd = setup.corner.vdd
    points = {}
    for edge, i, j in setup.runs():
        point = f"{edge[0]}_{i}_{j}"
        where = f"{sweep.pin} {edge} where {state_text(sweep.side)} {setup.at(i, j)}"
        if values[f"t_{point}"] >= setup.stop(setup.slews[i], edge) - setup.step(setup.loads[j]):
            raise CharacteriseError(f"deck {deck}: {where}, the outputs and currents did not "
                                    f"settle in {LIMIT * 1e9:g} ns")
        outputs = {}
        for output, change in sweep.changes:
            out = output.lower()
            start = values[f"u_{out}_{point}"]
            rail = 0.0 if follows(change, edge) == "rise" else vdd
            if abs(start - rail) > SETTLE * vdd:
                raise CharacteriseError(f"deck {deck}: {output} starts at {start:.4g} V, not at "
                                        f"its {rail:g} V rail, before {where}")
            outputs[output] = Edge(values[f"d_{out}_{point}"], values[f"s_{out}_{point}"],
                                   start, values[f"w_{out}_{point}"])
        points[edge, i, j] = Point(values[f"t_{point}"], -values[f"e_{point}"] * vdd,
                                   -values[f"q_{point}"], outputs)
    return points


def internal_energy(setup, point, load, leakage):
    """VDD's energy less its leakage and the charge it put on the loads, shared
    equally by the outputs that moved."""
    vdd = setup.corner.vdd
    energy = point.energy - leakage * point.end
    for edge in point.outputs.values():
        if edge.finish > edge.start:
            energy -= load * vdd * (edge.finish - edge.start)
    return energy / len(point.outputs)

# ----------------------------------------------------------------------
# The cell
# ----------------------------------------------------------------------

def blank(setup):
    return [[None] * len(setup.loads) for _ in setup.slews]


def state_key(levels):
    """A state's pins and levels in order of pin name, as the leakage is kept."""
    return tuple(sorted(levels.items()))


def state_tables(setup, sweep, points, output, change, leakage):
    """Delay, slew and energy tables of one output in one sweep, by output edge."""
    side = dict(sweep.side)
    average = (leakage[state_key({**side, sweep.pin: 0})].supply
               + leakage[state_key({**side, sweep.pin: 1})].supply) / 2
    tables = {}
    for final in EDGES:
        # the input edge that moves the output to final, as the mapping is its own inverse
        edge = follows(change, final)
        delays, slews, energies = blank(setup), blank(setup), blank(setup)
        for i, j in setup.points():
            point = points[edge, i, j]
            delays[i][j] = point.outputs[output].delay
            slews[i][j] = point.outputs[output].slew
            energies[i][j] = internal_energy(setup, point, setup.loads[j], average)
        tables[f"cell_{final}"] = delays
        tables[f"{final}_transition"] = slews
        tables[f"{final}_power"] = energies
    return tables


def input_pin(description, setup, pin, charges):
    """Charge over swing at the lightest load, the mean over every slew and state."""
    capacitances = []
    for edge, sign in (("rise", 1), ("fall", -1)):
        values = [sign * charge / setup.corner.vdd for charge in charges[pin, edge]]
        mean = sum(values) / len(values)
        if mean <= 0:
            raise CharacteriseError(f"{pin}: the {edge} charge over swing is {mean:.4g} F, "
                                    "not above zero")
        capacitances.append(mean)
    return liberty.InputPin(pin, *capacitances, setup.slews[-1],
                            pin in description.diffusion_inputs)


def cell_model(description, setup, results, leakage, area):
    """The Liberty view of one cell at one corner, from its sweeps in the order of
    decks.sweeps and the leakage of each state."""
    states = collections.defaultdict(list)
    charges = collections.defaultdict(list)
    for sweep, points in results:
        for edge, i in itertools.product(EDGES, range(len(setup.slews))):
            charges[sweep.pin, edge].append(points[edge, i, 0].charge)
        for output, change in sweep.changes:
            sense = "positive_unate" if change == "rise" else "negative_unate"
            states[output, sweep.pin].append(
                State(sweep.side, sense, state_tables(setup, sweep, points, output, change,
                                                      leakage)))

    outputs = []
    for output in description.names("output"):
        timing, energy = [], []
        for pin in description.names("input"):
            if states[output, pin]:
                timing += arc_groups(pin, states[output, pin], setup.points())
                energy += power_groups(pin, states[output, pin])
        outputs.append(liberty.OutputPin(output, description.functions[output],
                                         max_load(setup, output, timing), setup.loads[0],
                                         timing, energy))

    inputs = [input_pin(description, setup, pin, charges) for pin in description.names("input")]
    leaks = [(levels, watts.total) for levels, watts in sorted(leakage.items())]
    return liberty.CellModel(description.name, area, leaks, inputs, outputs, None)

# ----------------------------------------------------------------------
# Groups of an output and an input
# ----------------------------------------------------------------------

def arc_groups(pin, found, points):
    """A timing group for each sensitising state, and one without a condition that
    takes, at each grid point and output edge, the slowest state's delay and its slew."""
    groups = []
    if len(found) > 1:
        groups += [liberty.TimingArc(pin, state.sense, state.side,
                                     *[state.tables[name] for name in liberty.TIMING_TABLES])
                   for state in found]
    senses = {state.sense for state in found}
    slowest = {name: [row[:] for row in found[0].tables[name]] for name in liberty.TIMING_TABLES}
    for final in EDGES:
        for i, j in points:
            worst = max(found, key=lambda state: state.tables[f"cell_{final}"][i][j])
            slowest[f"cell_{final}"][i][j] = worst.tables[f"cell_{final}"][i][j]
            slowest[f"{final}_transition"][i][j] = worst.tables[f"{final}_transition"][i][j]
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    groups.append(liberty.TimingArc(pin, sense, (),
                                    *[slowest[name] for name in liberty.TIMING_TABLES]))
    return groups


def power_groups(pin, found):
    """An energy group for each sensitising state, and one without a condition that
    holds the tables of the state whose rise and fall delays add up to the most over
    the grid."""
    groups = []
    if len(found) > 1:
        groups += [liberty.PowerArc(pin, state.side, state.tables["rise_power"],
                                    state.tables["fall_power"]) for state in found]

    def total(state):
        return sum(sum(row) for name in ("cell_rise", "cell_fall") for row in state.tables[name])

    slowest = max(found, key=total)
    groups.append(liberty.PowerArc(pin, (), slowest.tables["rise_power"],
                                   slowest.tables["fall_power"]))
    return groups


def max_load(setup, output, timing):
    """The largest grid load at which every slew of the output stays inside the grid."""
    largest = None
    for j, load in enumerate(setup.loads):
        inside = all(arc.rise_transition[i][j] <= setup.slews[-1]
                     and arc.fall_transition[i][j] <= setup.slews[-1]
                     for arc in timing for i in range(len(setup.slews)))
        if not inside:
            break
        largest = load
    if timing and largest is None:
        raise CharacteriseError(f"{output}: the slew at the lightest load lies past the grid")
    return largest
