# ----------------------------------------------------------------------
# tables.py    Liberty tables of one cell from its characterisation runs
# ----------------------------------------------------------------------

import collections
import itertools

from glean import liberty
from glean.decks import EDGES, LIMIT, SETTLE, CharacteriseError, opposite, state_text


Point = collections.namedtuple("Point", "end energy charge outputs")
Edge  = collections.namedtuple("Edge", "delay slew start finish")


def sweep_points(setup, sweep, values, deck):
    """Point values by (edge, i, j), each output's edge checked to have settled."""
    vdd = setup.corner.vdd
    points = {}
    for edge, i, j in itertools.product(EDGES, range(len(setup.slews)), range(len(setup.loads))):
        point = f"{edge[0]}_{i}_{j}"
        outputs = {}
        for output, change in sweep.changes:
            out = output.lower()
            final = change if edge == "rise" else opposite(change)
            finish = values[f"w_{out}_{point}"]
            target = vdd if final == "rise" else 0.0
            if abs(finish - target) > 2 * SETTLE * vdd:
                raise CharacteriseError(
                    f"deck {deck}: {output} ends at {finish:.4g} V, not within "
                    f"{2 * SETTLE:.1%} of {target:g} V, after {sweep.pin} {edge} where "
                    f"{state_text(sweep.side)} at slew {setup.slews[i] * 1e9:g} ns and load "
                    f"{setup.loads[j] * 1e12:g} pF in {LIMIT * 1e9:g} ns")
            outputs[output] = Edge(values[f"d_{out}_{point}"], values[f"s_{out}_{point}"],
                                   values[f"u_{out}_{point}"], finish)
        points[edge, i, j] = Point(values[f"t_{point}"], -values[f"e_{point}"] * vdd,
                                   -values[f"q_{point}"], outputs)
    return points


def internal_energy(setup, point, load, leakage):
    """The supply's energy less leakage and what charged the loads, shared equally
    by the outputs that switched."""
    vdd = setup.corner.vdd
    energy = point.energy - leakage * point.end
    for output, edge in point.outputs.items():
        if edge.finish > edge.start:
            energy -= load * vdd * (edge.finish - edge.start)
    return energy / len(point.outputs)


def leakage_of(levels, leakage):
    return leakage[tuple(sorted(levels.items()))]


def cell_model(description, setup, results, leakage, area):
    """The Liberty view of one cell at one corner from its runs."""
    vdd = setup.corner.vdd
    grid = list(itertools.product(range(len(setup.slews)), range(len(setup.loads))))
    arcs = collections.defaultdict(list)
    charges = collections.defaultdict(lambda: {"rise": [], "fall": []})

    for sweep, points in results:
        side = dict(sweep.side)
        before = leakage_of({**side, sweep.pin: 0}, leakage)
        after = leakage_of({**side, sweep.pin: 1}, leakage)
        for edge in EDGES:
            for i in range(len(setup.slews)):
                charges[sweep.pin][edge].append(abs(points[edge, i, 0].charge) / vdd)
        for output, change in sweep.changes:
            sense = "positive_unate" if change == "rise" else "negative_unate"
            tables = {}
            for final in EDGES:
                edge = final if change == "rise" else opposite(final)
                rows = [[None] * len(setup.loads) for _ in setup.slews]
                slews = [[None] * len(setup.loads) for _ in setup.slews]
                power = [[None] * len(setup.loads) for _ in setup.slews]
                for i, j in grid:
                    point = points[edge, i, j]
                    rows[i][j] = point.outputs[output].delay
                    slews[i][j] = point.outputs[output].slew
                    average = (before + after) / 2
                    power[i][j] = internal_energy(setup, point, setup.loads[j], average)
                tables[f"cell_{final}"] = rows
                tables[f"{final}_transition"] = slews
                tables[f"{final}_power"] = power
            arcs[output, sweep.pin].append((sweep.side, sense, tables))

    outputs = []
    for output in description.names("output"):
        timing, energy = [], []
        for pin in description.names("input"):
            found = arcs.get((output, pin), [])
            if not found:
                continue
            timing += arc_groups(pin, found, grid)
            energy += power_groups(pin, found, grid)
        outputs.append(liberty.OutputPin(output, description.functions[output],
                                         max_load(setup, output, timing), setup.loads[0],
                                         timing, energy))

    inputs = []
    for pin in description.names("input"):
        rise, fall = charges[pin]["rise"], charges[pin]["fall"]
        inputs.append(liberty.InputPin(pin, sum(rise) / len(rise), sum(fall) / len(fall),
                                       setup.slews[-1], pin in description.diffusion_inputs))

    leaks = [(levels, watts) for levels, watts in sorted(leakage.items())]
    return liberty.CellModel(description.name, area, leaks, inputs, outputs, None)


def arc_groups(pin, found, grid):
    """A timing group for each sensitising state, and one without a condition that
    takes, at each grid point, the slowest state's delay and its slew."""
    groups = []
    if len(found) > 1:
        for side, sense, tables in found:
            groups.append(liberty.TimingArc(pin, sense, side, *[tables[name] for name in
                                            liberty.TIMING_TABLES]))
    senses = {sense for _, sense, _ in found}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    slowest = {}
    for final in EDGES:
        delays = [[None] * len(found[0][2]["cell_rise"][0]) for _ in found[0][2]["cell_rise"]]
        slews = [[None] * len(delays[0]) for _ in delays]
        for i, j in grid:
            worst = max(found, key=lambda item: item[2][f"cell_{final}"][i][j])[2]
            delays[i][j] = worst[f"cell_{final}"][i][j]
            slews[i][j] = worst[f"{final}_transition"][i][j]
        slowest[f"cell_{final}"], slowest[f"{final}_transition"] = delays, slews
    groups.append(liberty.TimingArc(pin, sense, (), *[slowest[name] for name in
                                                      liberty.TIMING_TABLES]))
    return groups


def power_groups(pin, found, grid):
    """An energy group for each sensitising state, and one without a condition that
    takes, at each grid point, the state whose rise and fall delays add up to the most."""
    groups = []
    if len(found) > 1:
        for side, _, tables in found:
            groups.append(liberty.PowerArc(pin, side, tables["rise_power"], tables["fall_power"]))
    slowest = {}
    for final in EDGES:
        slowest[final] = [[None] * len(found[0][2]["rise_power"][0])
                          for _ in found[0][2]["rise_power"]]
    for i, j in grid:
        tables = max(found, key=lambda item: item[2]["cell_rise"][i][j]
                     + item[2]["cell_fall"][i][j])[2]
        for final in EDGES:
            slowest[final][i][j] = tables[f"{final}_power"][i][j]
    groups.append(liberty.PowerArc(pin, (), slowest["rise"], slowest["fall"]))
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
