# ----------------------------------------------------------------------
# fa_inputs.py    Logic and static-input excursion of glean_fa_1
# ----------------------------------------------------------------------

import collections
import itertools

import common
from common import (CORNERS, DISTURB_BOUND, EDGE, EDGE_START, HEAVY_LOAD,
                    LOAD_INVERTERS, SETTLED, TIME_STEP, TYPICAL, ProbeError, show)

PROBE     = "fa_inputs"
RUNS      = common.ROOT / "build" / "probes" / PROBE
REPORT    = common.ROOT / "reports" / "probe_fa_inputs.md"
CELL_FILE = common.ROOT / "cells" / "glean_fa_1.spice"
COMMAND   = "python3 probes/fa_inputs.py"

# ----------------------------------------------------------------------
# Conditions of this probe
# ----------------------------------------------------------------------

WINDOW         = 10e-9
LOGIC_BOUND    = 0.10
HAND_FACTOR    = 2.0

PINS     = ("a", "b", "ci")
OUTPUTS  = ("S", "CO")
INTERNAL = ("BN", "H", "HN", "CIN", "SN", "NOR", "NAND", "CON")

# ----------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------

def node_levels(a, b, ci):
    half = a ^ b
    carry = (a & b) | (ci & half)
    total = half ^ ci
    return {
        "BN":   1 - b,
        "H":    half,
        "HN":   1 - half,
        "CIN":  1 - ci,
        "SN":   1 - total,
        "NOR":  1 - (a | b),
        "NAND": 1 - (a & b),
        "CON":  1 - carry,
        "S":    total,
        "CO":   carry,
    }


def probe_node(node):
    return f"v({node.lower()})" if node in OUTPUTS else f"v(xcell.{node.lower()})"


def state_name(levels):
    return "".join(str(level) for level in levels)

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

def header(name, kit, corner):
    return common.deck_header(f"{PROBE} {name}", kit, corner) + f"""
.include {CELL_FILE}
Vsupply vdd 0 {corner.vdd}
Xcell   a b ci s co vdd 0 glean_fa_1
"""


def drivers():
    return "\n".join(f"Xdriver_{pin} {pin} in_{pin} vdd 0 sg13g2_inv_1" for pin in PINS)


def logic_name(corner, levels):
    return f"logic_{corner.name}_{state_name(levels)}"


def logic_deck(kit, corner, levels):
    name = logic_name(corner, levels)
    vdd = corner.vdd
    read = EDGE_START + WINDOW

    # each state is entered from its complement, which puts S and CO at the opposite rails
    sources = "\n".join(f"Vin_{pin} in_{pin} 0 "
                        f"{common.ramp(level * vdd, (1 - level) * vdd, EDGE_START, EDGE)}"
                        for pin, level in zip(PINS, levels))
    loads = "\n".join(f"Xload_{output.lower()}{k} sink_{output.lower()}{k} {output.lower()} "
                      f"vdd 0 sg13g2_inv_1"
                      for output in OUTPUTS for k in range(1, LOAD_INVERTERS + 1))
    measures = "\n".join(f".meas tran level_{node.lower()} find {probe_node(node)} at={read:g}"
                         for node in INTERNAL + OUTPUTS)
    text = header(name, kit, corner) + f"""
{sources}
{drivers()}
{loads}

{common.transient(TIME_STEP, read)}
{measures}
.end
"""
    return common.Deck(name, text, tuple(f"level_{node.lower()}" for node in INTERNAL + OUTPUTS))


Transition = collections.namedtuple("Transition", "corner start moving")


def transitions(corner):
    found = []
    for levels in itertools.product((0, 1), repeat=3):
        start = dict(zip(PINS, levels))
        for moving in [(pin,) for pin in PINS] + list(itertools.combinations(PINS, 2)):
            # each deck also covers the way back, so the first moving input starts low
            if start[moving[0]] == 0:
                found.append(Transition(corner, start, moving))
    return found


def excursion_name(transition):
    levels = state_name(transition.start[pin] for pin in PINS)
    return f"excursion_{transition.corner.name}_{levels}_{'_'.join(transition.moving)}"


def excursion_measures(transition, windows, ends):
    measures = {}
    for window in (1, 2):
        for pin in PINS:
            if pin not in transition.moving:
                measures[f"high_{pin}_{window}"] = f"max v({pin}) {windows[window]}"
                measures[f"low_{pin}_{window}"] = f"min v({pin}) {windows[window]}"
        for output in OUTPUTS:
            measures[f"{output.lower()}_{window}"] = \
                f"find v({output.lower()}) at={ends[window]:g}"
    return measures


def excursion_deck(kit, transition):
    name = excursion_name(transition)
    corner = transition.corner
    vdd = corner.vdd
    second = EDGE_START + WINDOW
    stop = EDGE_START + 2 * WINDOW
    windows = {1: f"from={EDGE_START:g} to={second:g}", 2: f"from={second:g} to={stop:g}"}

    # moving inputs toggle at the first edge and toggle back at the second
    sources = []
    for pin in PINS:
        driven = (1 - transition.start[pin]) * vdd
        if pin in transition.moving:
            sources.append(f"Vin_{pin} in_{pin} 0 "
                           f"{common.pulse(driven, vdd - driven, EDGE_START, second, EDGE)}")
        else:
            sources.append(f"Vin_{pin} in_{pin} 0 {driven:g}")
    measures = excursion_measures(transition, windows, {1: second, 2: stop})
    text = header(name, kit, corner) + f"""
{chr(10).join(sources)}
{drivers()}
Cload_s  s  0 {HEAVY_LOAD:g}
Cload_co co 0 {HEAVY_LOAD:g}

{common.transient(TIME_STEP, stop)}
{chr(10).join(f".meas tran {measure} {spec}" for measure, spec in measures.items())}
.end
"""
    return common.Deck(name, text, tuple(measures))

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

Level     = collections.namedtuple("Level", "corner state node distance deck")
Excursion = collections.namedtuple("Excursion", "corner static level before moving value deck")


def logic_levels(corner, levels, values):
    deck = logic_name(corner, levels)
    expected = node_levels(*levels)
    found = []
    for node in INTERNAL + OUTPUTS:
        distance = abs(values[f"level_{node.lower()}"] - expected[node] * corner.vdd) / corner.vdd
        found.append(Level(corner.name, state_name(levels), node, distance, deck))
    return found


def window_levels(transition, window):
    levels = dict(transition.start)
    if window == 2:
        for pin in transition.moving:
            levels[pin] = 1 - levels[pin]
    return levels


def excursions(transition, values):
    deck = excursion_name(transition)
    vdd = transition.corner.vdd
    found = []
    for window in (1, 2):
        before = window_levels(transition, window)
        after = dict(before, **{pin: 1 - before[pin] for pin in transition.moving})
        expected = node_levels(after["a"], after["b"], after["ci"])
        for output in OUTPUTS:
            common.settled(deck, f"{output} after window {window}",
                           values[f"{output.lower()}_{window}"], expected[output] * vdd, vdd,
                           SETTLED)
        for pin in PINS:
            if pin in transition.moving:
                continue
            value = common.excursion(values[f"high_{pin}_{window}"],
                                     values[f"low_{pin}_{window}"], before[pin] * vdd, vdd)
            found.append(Excursion(transition.corner.name, pin, before[pin],
                                   state_name(before[other] for other in PINS),
                                   tuple((moving, "rise" if before[moving] == 0 else "fall")
                                         for moving in transition.moving),
                                   value, deck))
    return found


def state_text(item):
    held = [f"{pin.upper()} held {'high' if int(level) else 'low'}"
            for pin, level in zip(PINS, item.before)
            if pin not in dict(item.moving)]
    moving = [f"{pin.upper()} {'rising' if edge == 'rise' else 'falling'}"
              for pin, edge in item.moving]
    return ", ".join(held + moving)


def find_excursion(found, corner, static, before, moving):
    for item in found:
        if (item.corner, item.static, item.before, item.moving) == (corner, static, before,
                                                                     moving):
            return item
    raise ProbeError(f"no excursion of {static} at {corner} from state {before}")


def worst_excursion(found, corner=None, static=None):
    return common.worst((item for item in found
                         if corner in (None, item.corner) and static in (None, item.static)),
                        key=lambda item: item.value)

# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

def hand(cell):
    vdd       = TYPICAL.vdd
    passing   = common.find_device(cell, "XP_H")
    half      = common.gates_on(cell, "H") + common.junctions_on(cell, "H")
    sum_node  = common.gates_on(cell, "SN") + common.junctions_on(cell, "SN")
    charge    = (half + sum_node / 2) * vdd
    pass_p    = common.saturation_current(passing, vdd)
    current   = min(charge / EDGE, pass_p)
    linear_p  = common.linear_resistance(common.INV_PMOS, vdd)
    return {
        "half": half, "sum_node": sum_node, "charge": charge,
        "edge_current": charge / EDGE, "pass_p": pass_p,
        "pass_resistance": common.resistance(passing),
        "current": current, "linear_p": linear_p,
        "excursion": current * linear_p / vdd,
    }


def hand_text(estimate):
    def quantity(key, scale, unit):
        return show(estimate[key], scale, unit)

    return (
        f"B held high while A falls with CI high. Before the edge H = 0, and A falling turns "
        f"on the first core's PMOS, which passes B onto H. The transmission gate on A is off "
        f"while B = 1, so B's driver supplies the whole of H, {quantity('half', 1e-15, 'fF')} "
        f"of gates and diffusions. With CI = 1 the second core's NMOS joins H to SN, which "
        f"holds the S inverter's gates, {quantity('sum_node', 1e-15, 'fF')} in all, and half "
        f"of SN is taken to come from B, the other half from CI through its transmission gate. "
        f"B therefore delivers {quantity('charge', 1e-15, 'fC')}, which over the 50 ps edge "
        f"would need {quantity('edge_current', 1e-6, 'uA')}. The PMOS that passes it, "
        f"R_p = {quantity('pass_resistance', 1e3, 'kOhm')} scaled from the kit inverter by "
        f"width, saturates at 0.75 VDD / R_p = {quantity('pass_p', 1e-6, 'uA')}, so the "
        f"current is {quantity('current', 1e-6, 'uA')}. Through the inv_1 PMOS in its linear "
        f"region, {quantity('linear_p', 1e3, 'kOhm')}, B falls by "
        f"{quantity('excursion', 0.01, '%')} of VDD. This is an upper estimate, because the "
        f"PMOS reaches its full gate drive only at the end of A's fall, while H is already "
        f"rising."
    )

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def device_rows(cell):
    rows = ["| device | drain | gate | source | model | w (um) | l (um) |",
            "|---|---|---|---|---|---|---|"]
    for device in cell.devices:
        rows.append(f"| {device.name} | {device.drain} | {device.gate} | {device.source} | "
                    f"{device.model} | {device.width * 1e6:.3f} | {device.length * 1e6:.3f} |")
    return rows


def logic_rows(levels_found):
    rows = ["| A B CI | expected S CO | tt largest distance | ss largest distance |",
            "|---|---|---|---|"]
    for levels in itertools.product((0, 1), repeat=3):
        expected = node_levels(*levels)
        cells = []
        for corner in CORNERS:
            item = common.worst((item for item in levels_found
                                 if item.corner == corner.name
                                 and item.state == state_name(levels)),
                                key=lambda item: item.distance)
            cells.append(f"{show(item.distance, 0.01, '%')} ({item.node})")
        rows.append(f"| {' '.join(map(str, levels))} | {expected['S']} {expected['CO']} | "
                    + " | ".join(cells) + " |")
    return rows


def excursion_rows(found):
    columns = [(pin, corner.name) for pin in PINS for corner in CORNERS]
    table = collections.OrderedDict()
    for item in found:
        key = (len(item.moving), item.moving, item.before)
        table.setdefault(key, {})[(item.static, item.corner)] = item
    rows = ["| state | " + " | ".join(f"{pin.upper()} {corner}" for pin, corner in columns)
            + " |", "|---|" + "---|" * len(columns)]
    for key in sorted(table):
        entries = table[key]
        sample = next(iter(entries.values()))
        cells = [show(entries[column].value, 0.01, "%") if column in entries else ""
                 for column in columns]
        rows.append(f"| {state_text(sample)} | " + " | ".join(cells) + " |")
    return rows


def worst_rows(found):
    rows = ["| static input | corner | worst state | deck | excursion | bound |",
            "|---|---|---|---|---|---|"]
    for pin, corner in itertools.product(PINS, CORNERS):
        item = worst_excursion(found, corner.name, pin)
        verdict = "met" if item.value < DISTURB_BOUND else "missed"
        rows.append(f"| {pin.upper()} | {corner.name} | {state_text(item)} | {item.deck} | "
                    f"{show(item.value, 0.01, '%')} | {verdict} |")
    return rows


def write_report(cell, levels_found, found, estimate, simulated):
    worst = {corner.name: worst_excursion(found, corner.name) for corner in CORNERS}
    worst_level = common.worst(levels_found, key=lambda item: item.distance)
    if max(item.value for item in worst.values()) < DISTURB_BOUND:
        sizing = ("Every input stays below the bound in every state at both corners with the "
                  "internal devices of section 1, so no input is taken through an inverter "
                  "inside the cell. For comparison, \"Design review of the first plan\", "
                  "section R12, gives 16.0 % at tt for the worst state with every device at "
                  "the kit inverter's widths.")
    else:
        sizing = ("At least one input reaches the bound with the internal devices of "
                  "section 1, so the cell must be resized or that input taken through an "
                  "inverter inside the cell.")
    text = f"""\
<!-- generated by probes/fa_inputs.py, which rewrites this file on every run -->

# Probe of the glean_fa_1 inputs

## 1 Schematic and conditions

The probe simulates the schematic of glean_fa_1, included from the cells folder, with no layout. Inverters make B_N, H_N and CI_N. A 4T core wired as XOR gives H = A ^ B, and a second 4T core on CI, H and H_N, wired as XNOR, gives SN. F1 and F2 on A and B_N give NOR and NAND of A and B, each with a restore device gated by B. A transmission-gate pair driven by CI and CI_N passes NOR while CI = 1 and NAND while CI = 0 onto CON. Output inverters on SN and CON drive S and CO. A reaches diffusion through the first core's transmission gate, B through the first core's GDI cell and CI through the second core's transmission gate. The {len(cell.devices)} devices are given in the following table.

{chr(10).join(device_rows(cell))}

Every run is one single-threaded ngspice transient with a time step of at most 10 ps, at both corners of the following table, which are the model sections of the kit's cornerMOSlv.lib. Every input is driven by sg13g2_inv_1 whose input ramps in 50 ps.

| corner | model section | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C |
| ss | mos_ss | 1.08 V | 125 C |

The logic decks (for example logic_ss_110) enter each input state from its complement, so S and CO start at the opposite rails, with four sg13g2_inv_1 inputs on each of S and CO. The level of S, CO and every internal node is read 10 ns after the edge and compared with the level that the logic gives, in percent of VDD. The bound is {show(LOGIC_BOUND, 0.01, '%')}.

The excursion decks (for example excursion_tt_011_a) carry 300 fF on S and on CO. One input, or a pair of inputs, toggles at 1 ns and toggles back at 11 ns, while the other inputs are held at 0 or 1. Both rising and falling edges and, for pairs, both equal and opposite edges are covered in every state. S and CO must settle within 1 % of VDD at the end of each 10 ns window. The figure is the largest distance of each static input from its rail in the window, in percent of VDD. The bound is {show(DISTURB_BOUND, 0.01, '%')} at both corners (GLEAN architecture, section 10).

## 2 Logic

The logic is the hand calculation for this check: S = A ^ B ^ CI, CO is the majority of A, B and CI, H = A ^ B, SN and CON are the complements of S and CO, and NOR, NAND, B_N, H_N and CI_N follow from their names. The largest distance of any node from the level the logic gives is listed in the following table for each state, with the node named.

{chr(10).join(logic_rows(levels_found))}

The largest distance is {show(worst_level.distance, 0.01, '%')}, on {worst_level.node} in deck {worst_level.deck}, so the bound is {'met' if worst_level.distance < LOGIC_BOUND else 'missed'}.

## 3 Static-input excursion

The largest excursion of each static input is given in the following table for every state, in percent of VDD. A blank entry is an input that switches in that state.

{chr(10).join(excursion_rows(found))}

The worst state of each input at each corner is given in the following table.

{chr(10).join(worst_rows(found))}

The worst state at tt is {state_text(worst['tt'])}, {show(worst['tt'].value, 0.01, '%')} of VDD, and at ss it is {state_text(worst['ss'])}, {show(worst['ss'].value, 0.01, '%')}. The hand calculation of section 4 gives {show(estimate['excursion'], 0.01, '%')} for B held high, A falling and CI high at tt, against {show(simulated, 0.01, '%')} simulated, a ratio of {simulated / estimate['excursion']:.2f}. The probe fails when this ratio lies outside 0.5 to 2.

{sizing}

## 4 Hand calculation

The kit figures are taken from the sg13g2_inv_1 tables of the kit's typical Liberty and from the lv model parameters (oxide thickness, junction capacitance per area and per length). Capacitances are computed from the widths of the schematic, and resistances are scaled from the kit inverter by width.

{hand_text(estimate)}

## 5 Run

The figures were made by the command `{COMMAND}`. It writes its decks and logs under build/probes/{PROBE}/. No other corner, temperature, supply or device size was run, the three inputs were never switched together in the excursion decks, and no layout or extracted netlist exists to run.
"""
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    kit = common.kit_folder()
    common.fresh_folder(RUNS)
    cell = common.read_cell(CELL_FILE, "glean_fa_1")
    for node in INTERNAL:
        common.require_node(cell, node)

    # logic and excursion decks
    states = list(itertools.product((0, 1), repeat=3))
    moves = [transition for corner in CORNERS for transition in transitions(corner)]
    decks = [logic_deck(kit, corner, levels) for corner in CORNERS for levels in states]
    decks += [excursion_deck(kit, transition) for transition in moves]
    values = common.simulate_all(kit, RUNS, decks)

    # figures
    levels_found = []
    for corner, levels in itertools.product(CORNERS, states):
        levels_found += logic_levels(corner, levels, values[logic_name(corner, levels)])
    found = []
    for transition in moves:
        found += excursions(transition, values[excursion_name(transition)])
    estimate = hand(cell)
    simulated = find_excursion(found, "tt", "b", "111", (("a", "fall"),)).value
    write_report(cell, levels_found, found, estimate, simulated)

    for row in worst_rows(found)[2:]:
        print(row)
    print(f"hand {show(estimate['excursion'], 0.01, '%')} against "
          f"{show(simulated, 0.01, '%')} simulated")

    # checks
    failures = []
    wrong = [f"{item.node} in deck {item.deck}" for item in levels_found
             if item.distance > LOGIC_BOUND]
    if wrong:
        failures.append("nodes outside the logic bound: " + ", ".join(wrong))
    over = sorted({item.deck for item in found if item.value >= DISTURB_BOUND})
    if over:
        failures.append("glean_fa_1 misses the excursion bound in " + ", ".join(over))
    if not 1 / HAND_FACTOR <= simulated / estimate["excursion"] <= HAND_FACTOR:
        failures.append("simulated and hand excursion differ by more than a factor of "
                        f"{HAND_FACTOR:g}")
    if failures:
        raise ProbeError("; ".join(failures))

if __name__ == "__main__":
    common.run_main(PROBE, main)
