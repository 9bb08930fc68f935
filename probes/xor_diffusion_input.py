# ----------------------------------------------------------------------
# xor_diffusion_input.py    Input load, disturbance and energy of two XORs
# ----------------------------------------------------------------------

import collections
import itertools

import common
from common import (CORNERS, DISTURB_BOUND, EDGE, EDGE_START, HEAVY_LOAD,
                    LOAD_INVERTERS, SETTLED, TIME_STEP, TYPICAL, ProbeError, show)

PROBE     = "xor_diffusion_input"
RUNS      = common.ROOT / "build" / "probes" / PROBE
REPORT    = common.ROOT / "reports" / "probe_xor_diffusion_input.md"
CELL_FILE = common.ROOT / "cells" / "glean_xor2_1.spice"
COMMAND   = "python3 probes/xor_diffusion_input.py"

# ----------------------------------------------------------------------
# Conditions of this probe
# ----------------------------------------------------------------------

LIGHT_LOAD     = 1e-15
STOP           = 21e-9
WINDOW         = 20e-9

# kit Liberty slew thresholds
SLEW_LOW       = 0.2
SLEW_HIGH      = 0.8

SLEW_MATCH     = 0.02
HAND_FACTOR    = 2.0
CHARGE_BOUND   = 1.10

# ----------------------------------------------------------------------
# Forms
# ----------------------------------------------------------------------

UNBUFFERED = """\
.subckt xor2_unbuffered A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* B_N inverter
XNI BN B  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPI BN B  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* GDI cell
XNG X  A  BN  VSS sg13_lv_nmos w=0.74u l=0.13u
XPG X  A  B   VDD sg13_lv_pmos w=1.12u l=0.13u
* transmission gate from A to X
XNT X  BN A   VSS sg13_lv_nmos w=0.74u l=0.13u
XPT X  B  A   VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""

Form = collections.namedtuple("Form", "key subcircuit definition cell")


def forms():
    return (
        Form("unbuffered", "xor2_unbuffered", UNBUFFERED,
             common.parse_cell(UNBUFFERED, "xor2_unbuffered", PROBE)),
        Form("glean_xor2_1", "glean_xor2_1", f".include {CELL_FILE}\n",
             common.read_cell(CELL_FILE, "glean_xor2_1")),
    )

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

def header(form, name, kit, corner):
    return common.deck_header(f"{PROBE} {name}", kit, corner) + f"""
{form.definition}
Vsupply vdd      0        {corner.vdd}
Vcell   vdd      vdd_cell 0
Vpin_a  a_source a        0
Xcell   a b x vdd_cell 0 {form.subcircuit}
"""


def crossing(node, fraction, edge, vdd):
    return f"v({node}) val={fraction * vdd:g} {edge}=1"


def delays(vdd, x_edge):
    return {
        "slew_a":     f"trig {crossing('a', SLEW_LOW, 'rise', vdd)} "
                      f"targ {crossing('a', SLEW_HIGH, 'rise', vdd)}",
        "delay_a_x":  f"trig {crossing('a', 0.5, 'rise', vdd)} "
                      f"targ {crossing('x', 0.5, x_edge, vdd)}",
        "delay_in_a": f"trig {crossing('in', 0.5, 'fall', vdd)} "
                      f"targ {crossing('a', 0.5, 'rise', vdd)}",
        "delay_in_x": f"trig {crossing('in', 0.5, 'fall', vdd)} "
                      f"targ {crossing('x', 0.5, x_edge, vdd)}",
    }


WINDOW_CASES = f"from={EDGE_START:g} to={STOP:g}"
TRANSIENT    = common.transient(TIME_STEP, STOP)

# ----------------------------------------------------------------------
# Decks of cases 1 to 3
# ----------------------------------------------------------------------

DRIVEN_MEASURES  = ("charge_a", "charge_vdd", "x_start", "x_end", "slew_a",
                    "delay_a_x", "delay_in_a", "delay_in_x")
RAMP_MEASURES    = ("x_start", "x_end", "slew_a", "delay_a_x")
DISTURB_MEASURES = ("x_start", "x_end", "peak_a")


def driven_name(form, corner, b_level, load):
    weight = "light" if load == LIGHT_LOAD else "heavy"
    return f"{form.key}_driven_{corner.name}_b{b_level}_{weight}"


def driven_deck(form, kit, corner, b_level, load):
    name = driven_name(form, corner, b_level, load)
    vdd = corner.vdd
    timing = delays(vdd, "rise" if b_level == 0 else "fall")
    text = header(form, name, kit, corner) + f"""
Vin     in       0 {common.ramp(vdd, 0, EDGE_START, EDGE)}
Xdriver a_source in vdd 0 sg13g2_inv_1
Vb      b        0 {b_level * vdd:g}
Cload   x        0 {load:g}

{TRANSIENT}
.meas tran charge_a   integ i(Vpin_a) {WINDOW_CASES}
.meas tran charge_vdd integ i(Vcell)  {WINDOW_CASES}
.meas tran x_start    find v(x) at={EDGE_START:g}
.meas tran x_end      find v(x) at={STOP:g}
.meas tran slew_a     {timing['slew_a']}
.meas tran delay_a_x  {timing['delay_a_x']}
.meas tran delay_in_a {timing['delay_in_a']}
.meas tran delay_in_x {timing['delay_in_x']}
.end
"""
    return common.Deck(name, text, DRIVEN_MEASURES)


def ramp_deck(form, kit, slew):
    name = f"{form.key}_ramp_heavy"
    vdd = TYPICAL.vdd
    timing = delays(vdd, "rise")
    text = header(form, name, kit, TYPICAL) + f"""
Va      a_source 0 {common.ramp(0, vdd, EDGE_START, slew / (SLEW_HIGH - SLEW_LOW))}
Vb      b        0 0
Cload   x        0 {HEAVY_LOAD:g}

{TRANSIENT}
.meas tran x_start    find v(x) at={EDGE_START:g}
.meas tran x_end      find v(x) at={STOP:g}
.meas tran slew_a     {timing['slew_a']}
.meas tran delay_a_x  {timing['delay_a_x']}
.end
"""
    return common.Deck(name, text, RAMP_MEASURES)


def disturb_deck(form, kit, inverter_load):
    name = f"{form.key}_disturb_{'inverters' if inverter_load else 'heavy'}"
    vdd = TYPICAL.vdd
    if inverter_load:
        load = "\n".join(f"Xload{k}  sink{k}    x vdd 0 sg13g2_inv_1"
                         for k in range(1, LOAD_INVERTERS + 1))
    else:
        load = f"Cload   x        0 {HEAVY_LOAD:g}"
    text = header(form, name, kit, TYPICAL) + f"""
Vin     in       0 {vdd}
Xdriver a_source in vdd 0 sg13g2_inv_1
Vb      b        0 {common.ramp(vdd, 0, EDGE_START, EDGE)}
{load}

{TRANSIENT}
.meas tran x_start    find v(x) at={EDGE_START:g}
.meas tran x_end      find v(x) at={STOP:g}
.meas tran peak_a     max v(a) {WINDOW_CASES}
.end
"""
    return common.Deck(name, text, DISTURB_MEASURES)

# ----------------------------------------------------------------------
# Decks of the static-input excursion
# ----------------------------------------------------------------------

EXCURSION_MEASURES = ("high_rise", "low_rise", "high_fall", "low_fall", "x_rise", "x_fall")
SECOND_EDGE        = EDGE_START + WINDOW
EXCURSION_STOP     = EDGE_START + 2 * WINDOW
PINS               = ("a", "b")


def excursion_name(form, corner, static, level):
    return f"{form.key}_excursion_{corner.name}_{static}{level}"


def excursion_deck(form, kit, corner, static, level):
    name = excursion_name(form, corner, static, level)
    vdd = corner.vdd
    moving = PINS[1 - PINS.index(static)]
    rise = f"from={EDGE_START:g} to={SECOND_EDGE:g}"
    fall = f"from={SECOND_EDGE:g} to={EXCURSION_STOP:g}"

    # the switching input rises in the first window and falls in the second
    text = header(form, name, kit, corner) + f"""
Vin_{static}  in_{static}  0 {(1 - level) * vdd:g}
Vin_{moving}  in_{moving}  0 {common.pulse(vdd, 0, EDGE_START, SECOND_EDGE, EDGE)}
Xdriver_a a_source in_a vdd 0 sg13g2_inv_1
Xdriver_b b        in_b vdd 0 sg13g2_inv_1
Cload     x        0    {HEAVY_LOAD:g}

{common.transient(TIME_STEP, EXCURSION_STOP)}
.meas tran high_rise max v({static}) {rise}
.meas tran low_rise  min v({static}) {rise}
.meas tran high_fall max v({static}) {fall}
.meas tran low_fall  min v({static}) {fall}
.meas tran x_rise    find v(x) at={SECOND_EDGE:g}
.meas tran x_fall    find v(x) at={EXCURSION_STOP:g}
.end
"""
    return common.Deck(name, text, EXCURSION_MEASURES)


Excursion = collections.namedtuple("Excursion", "form corner static level edge value deck")


def state_text(static, level, edge):
    moving = PINS[1 - PINS.index(static)]
    return (f"{static.upper()} held {'high' if level else 'low'}, "
            f"{moving.upper()} {'rising' if edge == 'rise' else 'falling'}")


def excursions(form, corner, static, level, values):
    deck = excursion_name(form, corner, static, level)
    rail = level * corner.vdd
    found = []
    for edge, moving_level in (("rise", 1), ("fall", 0)):
        common.settled(deck, f"x after the {edge}", values[f"x_{edge}"],
                       (level ^ moving_level) * corner.vdd, corner.vdd, SETTLED)
        value = common.excursion(values[f"high_{edge}"], values[f"low_{edge}"],
                                 rail, corner.vdd)
        found.append(Excursion(form.key, corner.name, static, level, edge, value, deck))
    return found

# ----------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------

def input_slew():
    return (SLEW_HIGH - SLEW_LOW) * EDGE


def hand_unbuffered(cell):
    vdd       = TYPICAL.vdd
    gate_a    = common.gates_on(cell, "A")
    junction  = common.junctions_on(cell, "A") + common.junctions_on(cell, "X")
    light     = gate_a + junction + LIGHT_LOAD
    heavy     = light - LIGHT_LOAD + HEAVY_LOAD
    pull_up   = common.resistance(common.INV_PMOS)
    tg_n      = common.resistance(common.find_device(cell, "XNT"))
    tg_p      = common.resistance(common.find_device(cell, "XPT"))
    gate      = tg_n * tg_p / (tg_n + tg_p)
    driver    = common.interpolate(common.inverter().rise_delay, input_slew(), light)
    ramped    = 0.69 * gate * heavy
    path      = 0.69 * (pull_up + gate) * heavy
    current_p = common.saturation_current(common.find_device(cell, "XPT"), vdd)
    linear_n  = common.linear_resistance(common.INV_NMOS, vdd)
    charge_x  = (LOAD_INVERTERS * common.inverter().pin + common.junctions_on(cell, "X")) * vdd / 2
    pmos      = common.junctions_on(cell, "A", "sg13_lv_pmos") \
              + common.junctions_on(cell, "X", "sg13_lv_pmos")
    coupling  = (common.gate_capacitance(common.find_device(cell, "XPG")) + pmos) * vdd
    energy    = HEAVY_LOAD * vdd ** 2
    return {
        "gate_a": gate_a, "junction": junction, "light": light, "heavy": heavy,
        "pull_up": pull_up, "pull_down": common.resistance(common.INV_NMOS),
        "gate": gate, "current_p": current_p, "linear_n": linear_n, "charge_x": charge_x,
        "current_n": common.saturation_current(common.INV_NMOS, vdd),
        "slew": common.interpolate(common.inverter().rise_transition, input_slew(), light),
        "driver": driver, "ramp": ramped, "path_a_x": path, "path_in_x": path,
        "sta": driver + ramped,
        "peak_heavy": current_p * linear_n / vdd,
        "peak_inverters": charge_x / EDGE * linear_n / vdd,
        "vdd_charge": coupling, "pin_charge": heavy * vdd,
        "energy": energy, "internal": -energy,
    }


def hand_buffered(cell):
    vdd       = TYPICAL.vdd
    gdi_n     = common.find_device(cell, "XN_GDI")
    gdi_p     = common.find_device(cell, "XP_GDI")
    gate_n    = common.find_device(cell, "XN_TG")
    gate_p    = common.find_device(cell, "XP_TG")
    output_p  = common.find_device(cell, "XP_OUT")
    inverter  = common.find_device(cell, "XP_BN")
    gate_a    = common.gates_on(cell, "A")
    junction  = common.junctions_on(cell, "A")
    light     = gate_a + junction
    core_node = common.gates_on(cell, "XN") + common.junctions_on(cell, "XN")
    inverted  = common.gates_on(cell, "BN") + common.junctions_on(cell, "BN")
    output    = HEAVY_LOAD + common.junctions_on(cell, "X")
    core      = 0.69 * common.resistance(gdi_n) * core_node
    stage     = 0.69 * common.resistance(output_p) * output
    driver    = common.interpolate(common.inverter().rise_delay, input_slew(), light)
    linear_n  = common.linear_resistance(common.INV_NMOS, vdd)
    linear_p  = common.linear_resistance(common.INV_PMOS, vdd)

    # B falling with A held low
    overlaps  = sum(common.overlap_capacitance(device)
                    for device in (gdi_n, gdi_p, gdi_p, gate_p))
    channel   = common.gate_capacitance(gdi_p) * (vdd - common.THRESHOLD)
    coupled   = overlaps * vdd + channel
    rise_bn   = 2.2 * common.resistance(inverter) * (inverted + core_node)
    peak      = coupled / rise_bn * linear_n / vdd

    # B rising with A held high
    shared    = core_node * vdd / 2
    gate      = common.saturation_current(gate_n, vdd) + common.saturation_current(gate_p, vdd)
    current   = min(shared / EDGE, gate)

    # supply charge beyond the load
    beyond    = common.gate_capacitance(output_p) \
              + common.junctions_on(cell, "XN", "sg13_lv_pmos") \
              + common.junctions_on(cell, "X", "sg13_lv_nmos")
    return {
        "gate_a": gate_a, "junction": junction, "light": light, "heavy": light,
        "core_node": core_node, "output": output, "core": core, "stage": stage,
        "pull_up": common.resistance(output_p), "pull_down": common.resistance(gdi_n),
        "linear_n": linear_n, "linear_p": linear_p, "overlaps": overlaps,
        "coupled": coupled, "inverted": inverted, "rise_bn": rise_bn,
        "bn_pull_up": common.resistance(inverter),
        "shared": shared, "gate_current": gate, "current": current,
        "slew": common.interpolate(common.inverter().rise_transition, input_slew(), light),
        "driver": driver, "ramp": core + stage, "path_a_x": core + stage,
        "path_in_x": driver + core + stage, "sta": driver + core + stage,
        "peak_heavy": peak, "peak_inverters": peak,
        "excursion": current * linear_p / vdd,
        "beyond": beyond, "vdd_charge": (HEAVY_LOAD + beyond) * vdd,
        "pin_charge": light * vdd, "energy": HEAVY_LOAD * vdd ** 2,
        "internal": beyond * vdd ** 2,
    }


def hand_text_unbuffered(estimate):
    def quantity(key, scale, unit):
        return show(estimate[key], scale, unit)

    return [
        f"Pin capacitance at 1 fF. The GDI gates on A give {quantity('gate_a', 1e-15, 'fF')} "
        f"(oxide capacitance times drawn area). Three diffusion pairs (the transmission gate "
        f"on A, the GDI cell and the transmission gate on X) give "
        f"{quantity('junction', 1e-15, 'fF')} at zero bias. With the 1 fF load this is "
        f"{quantity('light', 1e-15, 'fF')}.",

        f"Pin capacitance at 300 fF. The whole load charges through A, so the 300 fF adds to "
        f"the {show(estimate['light'] - LIGHT_LOAD, 1e-15, 'fF')} of the cell's own nodes, "
        f"{quantity('heavy', 1e-15, 'fF')} or {quantity('pin_charge', 1e-15, 'fC')} at 1.20 V.",

        f"Driver slew and delay at light load. The driver's input ramp of 50 ps has a 20 to "
        f"80 % slew of {show(input_slew(), 1e-12, 'ps')}. The sg13g2_inv_1 rise tables of "
        f"the kit's typical Liberty, read there and at {quantity('light', 1e-15, 'fF')}, give "
        f"{quantity('slew', 1e-12, 'ps')} and {quantity('driver', 1e-12, 'ps')}.",

        f"Resistances. The Liberty delay slopes of sg13g2_inv_1 between 0.18 and 0.30 pF, "
        f"divided by 0.69, give R_p = {quantity('pull_up', 1e3, 'kOhm')} and "
        f"R_n = {quantity('pull_down', 1e3, 'kOhm')} for devices of the kit inverter's sizes, "
        f"which this form uses throughout. The transmission gate is taken as R_n and R_p in "
        f"parallel, {quantity('gate', 1e3, 'kOhm')}.",

        f"Delays at 300 fF. The ideal ramp gives 0.69 x {quantity('gate', 1e3, 'kOhm')} x "
        f"{quantity('heavy', 1e-15, 'fF')} = {quantity('ramp', 1e-12, 'ps')}. With the "
        f"driver, R_p is in series, which gives {quantity('path_a_x', 1e-12, 'ps')}. This one "
        f"figure checks both the driver input to X and the A to X delay, because A passes "
        f"50 % while X is still low. The STA estimate is {quantity('driver', 1e-12, 'ps')} "
        f"plus {quantity('ramp', 1e-12, 'ps')}.",

        f"Peak on A at 300 fF. X stays near 1.20 V, so the transmission gate PMOS is "
        f"saturated and gives 0.75 VDD / R_p = {quantity('current_p', 1e-6, 'uA')}. The inv_1 "
        f"NMOS sinks this current in its linear region with (VDD - {common.THRESHOLD} V) / "
        f"(2 x {quantity('current_n', 1e-6, 'uA')}) = {quantity('linear_n', 1e3, 'kOhm')}, "
        f"so A rises to {quantity('peak_heavy', 0.01, '%')} of VDD.",

        f"Peak on A at four inv_1 inputs. X holds {LOAD_INVERTERS} x "
        f"{show(common.inverter().pin, 1e-15, 'fF')} (the Liberty pin capacitance) plus two "
        f"diffusion pairs. Half its charge, {quantity('charge_x', 1e-15, 'fC')}, leaves "
        f"through the transmission gate during the 50 ps edge, and the other half through "
        f"the GDI PMOS to B. That current through {quantity('linear_n', 1e3, 'kOhm')} gives "
        f"{quantity('peak_inverters', 0.01, '%')} of VDD.",

        f"Cell VDD charge. The GDI NMOS barely conducts, because the transmission gate holds "
        f"A within a threshold of X. What remains is coupling to the NWell, bounded by the "
        f"GDI PMOS gate and three PMOS diffusions times VDD, "
        f"{quantity('vdd_charge', 1e-15, 'fC')}. This is a bound and not an estimate.",

        f"Energy. C V^2 is 300 fF x (1.20 V)^2 = {quantity('energy', 1e-15, 'fJ')}. With the "
        f"cell's VDD charge near zero, the plan's figure is about "
        f"{quantity('internal', 1e-15, 'fJ')}.",
    ]


def hand_text_buffered(estimate):
    def quantity(key, scale, unit):
        return show(estimate[key], scale, unit)

    return [
        f"Pin capacitance. With B = 0 the transmission gate is off, so A drives the GDI "
        f"gates, {quantity('gate_a', 1e-15, 'fF')}, and the transmission gate's two "
        f"diffusions on A, {quantity('junction', 1e-15, 'fF')}. The load sits behind the "
        f"output inverter, so both loads give {quantity('light', 1e-15, 'fF')}.",

        f"Driver slew and delay at light load. The same sg13g2_inv_1 tables, read at "
        f"{show(input_slew(), 1e-12, 'ps')} and {quantity('light', 1e-15, 'fF')}, give "
        f"{quantity('slew', 1e-12, 'ps')} and {quantity('driver', 1e-12, 'ps')}.",

        f"Delays at 300 fF. XN falls to B through the GDI NMOS, whose resistance scales from "
        f"the kit's R_n to {quantity('pull_down', 1e3, 'kOhm')}. XN holds the output "
        f"inverter's gates and its own diffusions, {quantity('core_node', 1e-15, 'fF')}, so "
        f"the core takes 0.69 R C = {quantity('core', 1e-12, 'ps')}. The output inverter's "
        f"PMOS, R_p = {quantity('pull_up', 1e3, 'kOhm')}, charges "
        f"{quantity('output', 1e-15, 'fF')} in {quantity('stage', 1e-12, 'ps')}. The A to "
        f"X delay is their sum, {quantity('path_a_x', 1e-12, 'ps')}, for the ideal ramp and "
        f"the driver alike. The driver input to X delay and the STA estimate both add the "
        f"driver's delay, {quantity('path_in_x', 1e-12, 'ps')}.",

        f"Peak on A with B falling. The transmission gate's NMOS turns off as B falls, and "
        f"its PMOS stays off because B_N rises ahead of XN. What reaches A is coupling from "
        f"B_N and XN as they rise: four gate overlaps ({quantity('overlaps', 1e-15, 'fF')} "
        f"from the model's overlap length) over the whole swing, and the GDI PMOS channel, "
        f"which forms once B_N passes a threshold, over VDD less {common.THRESHOLD} V. This is "
        f"{quantity('coupled', 1e-15, 'fC')}, delivered during the 10 to 90 % rise of B_N, "
        f"2.2 x {quantity('bn_pull_up', 1e3, 'kOhm')} x "
        f"({quantity('inverted', 1e-15, 'fF')} + {quantity('core_node', 1e-15, 'fF')}) = "
        f"{quantity('rise_bn', 1e-12, 'ps')}. The inv_1 NMOS holding A sinks it through "
        f"{quantity('linear_n', 1e3, 'kOhm')}, which gives "
        f"{quantity('peak_heavy', 0.01, '%')} of VDD. The load on X does not enter, so the "
        f"same figure serves both decks.",

        f"Excursion of A held high while B rises. The transmission gate opens the discharged "
        f"XN onto A. Half of XN's charge comes from A, the other half from B through the "
        f"GDI NMOS, so A supplies {quantity('shared', 1e-15, 'fC')} during the 50 ps edge, "
        f"at most the gate's saturation current of "
        f"{quantity('gate_current', 1e-6, 'uA')}. The current of "
        f"{quantity('current', 1e-6, 'uA')} through the inv_1 PMOS in its linear region, "
        f"{quantity('linear_p', 1e3, 'kOhm')}, lowers A by "
        f"{quantity('excursion', 0.01, '%')} of VDD.",

        f"Cell VDD charge. The output inverter charges the load from VDD. As XN falls, the "
        f"output PMOS gate and the PMOS diffusions on XN, which face the NWell, draw charge "
        f"from VDD as well, and so does the NMOS diffusion on X as X rises. These add "
        f"{quantity('beyond', 1e-15, 'fF')}, so VDD gives (300 fF + "
        f"{quantity('beyond', 1e-15, 'fF')}) x 1.20 V = {quantity('vdd_charge', 1e-15, 'fC')}. "
        f"Pin A delivers only its own {quantity('pin_charge', 1e-15, 'fC')}.",

        f"Energy. C V^2 is {quantity('energy', 1e-15, 'fJ')}. Supply energy less the load's "
        f"C V^2 leaves {quantity('beyond', 1e-15, 'fF')} x (1.20 V)^2 = "
        f"{quantity('internal', 1e-15, 'fJ')}. The core's crowbar current while A crosses "
        f"the middle and the charge that A's rise returns through the GDI PMOS are left out.",
    ]

# ----------------------------------------------------------------------
# Figures of cases 1 to 3
# ----------------------------------------------------------------------

Figure = collections.namedtuple("Figure", "form name case deck value scale unit hand bound")


def figures(form, estimate, values):
    vdd = TYPICAL.vdd
    light = values[driven_name(form, TYPICAL, 0, LIGHT_LOAD)]
    heavy = values[driven_name(form, TYPICAL, 0, HEAVY_LOAD)]
    ramped = values[f"{form.key}_ramp_heavy"]
    disturb_heavy = values[f"{form.key}_disturb_heavy"]
    disturb_inverters = values[f"{form.key}_disturb_inverters"]
    light_deck = driven_name(form, TYPICAL, 0, LIGHT_LOAD)
    heavy_deck = driven_name(form, TYPICAL, 0, HEAVY_LOAD)

    swing = heavy["x_end"] - heavy["x_start"]
    load_energy = HEAVY_LOAD * swing ** 2
    internal = heavy["charge_vdd"] * vdd - load_energy
    sta_path = light["delay_in_a"] + ramped["delay_a_x"]
    bound = form.key == "unbuffered"

    def row(name, case, deck, value, scale, unit, hand, is_bound=False):
        return Figure(form.key, name, case, deck, value, scale, unit, estimate[hand], is_bound)

    return [
        row("pin_a_charge_over_swing_1fF", 1, light_deck,
            light["charge_a"] / vdd, 1e-15, "fF", "light"),
        row("pin_a_charge_over_swing_300fF", 1, heavy_deck,
            heavy["charge_a"] / vdd, 1e-15, "fF", "heavy"),
        row("driver_slew_light", 1, light_deck, light["slew_a"], 1e-12, "ps", "slew"),
        row("driver_delay_light", 1, light_deck, light["delay_in_a"], 1e-12, "ps", "driver"),
        row("delay_a_x_driven_300fF", 1, heavy_deck,
            heavy["delay_a_x"], 1e-12, "ps", "path_a_x"),
        row("delay_a_x_ramp_300fF", 1, f"{form.key}_ramp_heavy",
            ramped["delay_a_x"], 1e-12, "ps", "ramp"),
        row("delay_in_x_driven_300fF", 1, heavy_deck,
            heavy["delay_in_x"], 1e-12, "ps", "path_in_x"),
        row("delay_in_x_sta_estimate", 1, f"{light_deck} and {form.key}_ramp_heavy",
            sta_path, 1e-12, "ps", "sta"),
        row("peak_a_300fF", 2, f"{form.key}_disturb_heavy",
            disturb_heavy["peak_a"] / vdd, 0.01, "%", "peak_heavy"),
        row("peak_a_4_inv_1", 2, f"{form.key}_disturb_inverters",
            disturb_inverters["peak_a"] / vdd, 0.01, "%", "peak_inverters"),
        row("cell_vdd_charge", 3, heavy_deck,
            heavy["charge_vdd"], 1e-15, "fC", "vdd_charge", bound),
        row("pin_a_charge", 3, heavy_deck, heavy["charge_a"], 1e-15, "fC", "pin_charge"),
        row("load_cv2", 3, heavy_deck, load_energy, 1e-15, "fJ", "energy"),
        row("vdd_charge_times_vdd_minus_load_cv2", 3, heavy_deck,
            internal, 1e-15, "fJ", "internal"),
    ]


def verdicts(form, table):
    value = {figure.name: figure.value for figure in table if figure.form == form.key}
    delay_ratio = value["delay_a_x_driven_300fF"] / value["delay_a_x_ramp_300fF"]
    path_ratio = value["delay_in_x_driven_300fF"] / value["delay_in_x_sta_estimate"]
    slower = delay_ratio >= 1.5 and path_ratio >= 1.5
    disturbed = value["peak_a_300fF"] > DISTURB_BOUND
    negative = value["vdd_charge_times_vdd_minus_load_cv2"] < 0
    outcome = {True: "held", False: "did not hold"}
    return [
        f"Case 1 {outcome[slower]} for the {form.key} form. The driven case is taken as much "
        f"slower when both delay ratios reach 1.5. With the inv_1 driver the A to X delay at "
        f"300 fF is {delay_ratio:.2f} times the ideal-ramp delay "
        f"({show(value['delay_a_x_driven_300fF'], 1e-12, 'ps')} against "
        f"{show(value['delay_a_x_ramp_300fF'], 1e-12, 'ps')}). The driver input to X delay is "
        f"{path_ratio:.2f} times the sum that STA would form from the light pin capacitance of "
        f"{show(value['pin_a_charge_over_swing_1fF'], 1e-15, 'fF')}.",
        f"Case 2 {outcome[disturbed]} for the {form.key} form. A held low by inv_1 rises to "
        f"{show(value['peak_a_300fF'], 0.01, '%')} of VDD with 300 fF on X and to "
        f"{show(value['peak_a_4_inv_1'], 0.01, '%')} with four inv_1 inputs, against the "
        f"bound of {show(DISTURB_BOUND, 0.01, '%')} of the GLEAN architecture, section 10.",
        f"Case 3 {outcome[negative]} for the {form.key} form. The plan's internal-energy "
        f"figure is {show(value['vdd_charge_times_vdd_minus_load_cv2'], 1e-15, 'fJ')}, with "
        f"{show(value['pin_a_charge'], 1e-15, 'fC')} through pin A and "
        f"{show(value['cell_vdd_charge'], 1e-15, 'fC')} from the cell's VDD.",
    ]

# ----------------------------------------------------------------------
# Pin A charge against load
# ----------------------------------------------------------------------

Charge = collections.namedtuple("Charge", "corner b_level light heavy ratio")


def charge_ratio(deck, light, heavy):
    if min(light, heavy) <= 0:
        raise ProbeError(f"deck {deck}: pin A drew no charge")
    return max(light, heavy) / min(light, heavy)


def charges(form, values):
    found = []
    for corner, b_level in itertools.product(CORNERS, (0, 1)):
        light = values[driven_name(form, corner, b_level, LIGHT_LOAD)]["charge_a"] / corner.vdd
        heavy = values[driven_name(form, corner, b_level, HEAVY_LOAD)]["charge_a"] / corner.vdd
        ratio = charge_ratio(driven_name(form, corner, b_level, HEAVY_LOAD), light, heavy)
        found.append(Charge(corner.name, b_level, light, heavy, ratio))
    return found

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def width_rows(cell):
    rows = ["| device | drain | gate | source | model | w (um) | l (um) |",
            "|---|---|---|---|---|---|---|"]
    for device in cell.devices:
        rows.append(f"| {device.name} | {device.drain} | {device.gate} | {device.source} | "
                    f"{device.model} | {device.width * 1e6:.3f} | {device.length * 1e6:.3f} |")
    return rows


def figure_rows(table):
    rows = ["| form | case | figure | deck | simulated | hand | ratio |",
            "|---|---|---|---|---|---|---|"]
    for figure in table:
        ratio = "bound" if figure.bound else f"{figure.value / figure.hand:.2f}"
        rows.append(f"| {figure.form} | {figure.case} | {figure.name} | {figure.deck} | "
                    f"{show(figure.value, figure.scale, figure.unit)} | "
                    f"{show(figure.hand, figure.scale, figure.unit)} | {ratio} |")
    return rows


def excursion_rows(found, form_list):
    columns = [(form.key, corner.name) for form in form_list for corner in CORNERS]
    value = {(item.form, item.corner, item.static, item.level, item.edge): item.value
             for item in found}
    rows = ["| state | " + " | ".join(f"{form} {corner}" for form, corner in columns) + " |",
            "|---|" + "---|" * len(columns)]
    for static, level, edge in itertools.product(PINS, (0, 1), ("rise", "fall")):
        cells = [show(value[(form, corner, static, level, edge)], 0.01, "%")
                 for form, corner in columns]
        rows.append(f"| {state_text(static, level, edge)} | " + " | ".join(cells) + " |")
    return rows


def find_excursion(found, form, corner, static, level, edge):
    for item in found:
        if (item.form, item.corner, item.static, item.level, item.edge) == (form, corner, static,
                                                                             level, edge):
            return item
    raise ProbeError(f"no excursion of {static} for {form} at {corner}")


def worst_state(found, form, corner):
    return common.worst((item for item in found if (item.form, item.corner) == (form, corner)),
                        key=lambda item: item.value)


def worst_rows(found, form_list):
    rows = ["| form | corner | worst state | deck | excursion | bound |",
            "|---|---|---|---|---|---|"]
    for form, corner in itertools.product(form_list, CORNERS):
        item = worst_state(found, form.key, corner.name)
        verdict = "met" if item.value < DISTURB_BOUND else "missed"
        rows.append(f"| {form.key} | {corner.name} | "
                    f"{state_text(item.static, item.level, item.edge)} | {item.deck} | "
                    f"{show(item.value, 0.01, '%')} | {verdict} |")
    return rows


def write_report(form_list, table, hands, verdict_lines, found, charge_list, ramp_duration,
                 excursion_check):
    charge_rows = ["| corner | B | 1 fF | 300 fF | ratio |", "|---|---|---|---|---|"]
    for item in charge_list:
        charge_rows.append(f"| {item.corner} | {item.b_level} | {show(item.light, 1e-15, 'fF')} "
                           f"| {show(item.heavy, 1e-15, 'fF')} | {item.ratio:.3f} |")
    worst_charge = common.worst(charge_list, key=lambda item: item.ratio)
    hand_items = "\n".join(f"{k}. {line}" for k, line in enumerate(hands["unbuffered"], 1))
    buffered_items = "\n".join(f"{k}. {line}"
                               for k, line in enumerate(hands["glean_xor2_1"], 1))
    excursion_hand = show(excursion_check[1], 0.01, "%")
    text = f"""\
<!-- generated by probes/xor_diffusion_input.py, which rewrites this file on every run -->

# Probe of the 4T XOR diffusion inputs

## 1 Schematics and conditions

The probe simulates two schematics of the 4T full-swing XOR, with no layout. Both have a GDI cell with gate A and diffusion inputs B and B_N, a transmission gate that joins A to the core node, and one inverter that makes B_N from B. PMOS bulks go to the cell's VDD and NMOS bulks to VSS.

The unbuffered form is the probe's own 6-device subcircuit. Its core node is the output X, the transmission gate is on while B = 0, and every device is sg13_lv_nmos w=0.74u l=0.13u or sg13_lv_pmos w=1.12u l=0.13u. The glean_xor2_1 form is the cell's schematic, included from the cells folder. Its core is wired as XNOR onto the internal node XN, the transmission gate is on while B = 1, and an output inverter drives X. Its devices are given in the following table.

{chr(10).join(width_rows(form_list[1].cell))}

Every run is one single-threaded ngspice transient with a time step of at most 10 ps. Cases 1 to 3 run at the tt corner, 1.20 V and 25 C. The static-input excursion and the charge against load run at both corners of the following table, which are the model sections of the kit's cornerMOSlv.lib.

| corner | model section | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C |
| ss | mos_ss | 1.08 V | 125 C |

Pin A and the cell's VDD are measured through 0 V sources in series. Charges are integrated for 20 ns from the edge, and X must settle within 1 % of VDD by then.

The decks of cases 1 to 3 are listed in the following table. Each exists once for each form, with the form's name in front (for example glean_xor2_1_disturb_heavy).

| deck | stimulus | load on X |
|---|---|---|
| driven_tt_b0_light | B = 0, A from sg13g2_inv_1 whose input falls in 50 ps | 1 fF |
| driven_tt_b0_heavy | as driven_tt_b0_light | 300 fF |
| ramp_heavy | B = 0, A from an ideal ramp of {show(ramp_duration['unbuffered'], 1e-12, 'ps')} for the unbuffered form and {show(ramp_duration['glean_xor2_1'], 1e-12, 'ps')} for glean_xor2_1 (0 to 100 %), so its 20 to 80 % slew equals the driver's slew in the form's driven_tt_b0_light | 300 fF |
| disturb_heavy | A held low by sg13g2_inv_1, B falling from 1 to 0 in 50 ps | 300 fF |
| disturb_inverters | as disturb_heavy | four sg13g2_inv_1 inputs |

The excursion decks hold one input at 0 or 1 through sg13g2_inv_1 with a static input and drive the other input through sg13g2_inv_1 whose input ramps in 50 ps, so that it rises at 1 ns and falls at 21 ns. X carries 300 fF and must settle within 1 % of VDD at the end of each 20 ns window. The figure is the largest distance of the static input from its rail in the window, in percent of VDD. Each deck is named by form, corner, static input and level (for example glean_xor2_1_excursion_ss_a1).

The charge decks of glean_xor2_1 are driven decks at each corner with B held at 0 or 1 by an ideal source (for example glean_xor2_1_driven_ss_b1_heavy).

## 2 Cases 1 to 3

The simulated figures and their hand calculations are given in the following table. The ratio is simulated over hand, and the probe fails when a ratio lies outside 0.5 to 2, except for a figure whose hand calculation is a bound.

{chr(10).join(figure_rows(table))}

The STA estimate is the driver's delay into the light pin load plus the ideal-ramp A to X delay.

## 3 Static-input excursion

The largest excursion of the static input, in percent of VDD, is given for every state in the following table. The bound is {show(DISTURB_BOUND, 0.01, '%')} of VDD at both corners (GLEAN architecture, section 10).

{chr(10).join(excursion_rows(found, form_list))}

The worst state of each form at each corner is given in the following table.

{chr(10).join(worst_rows(found, form_list))}

The hand calculation for glean_xor2_1 with A held high and B rising at tt gives {excursion_hand} against {show(excursion_check[0], 0.01, '%')} simulated, a ratio of {excursion_check[0] / excursion_check[1]:.2f} (section 5, item 5). The probe fails when this ratio lies outside 0.5 to 2.

## 4 Pin A charge against load

The charge that pin A of glean_xor2_1 draws over its swing is given in the following table for both B levels, with 1 fF and with 300 fF on X. The ratio is the larger over the smaller and is bounded at {CHARGE_BOUND:.2f}.

{chr(10).join(charge_rows)}

The largest ratio is {worst_charge.ratio:.3f}, at {worst_charge.corner} with B = {worst_charge.b_level}. The tt value with B = 0 is compared with its hand calculation in section 2.

## 5 Hand calculations

The kit figures below are constants of the probe, taken from the sg13g2_inv_1 tables of the kit's typical Liberty and from the lv model parameters (oxide thickness, junction capacitance per area and per length). Device capacitances and resistances are computed from the widths of each schematic, with resistances scaled from the kit inverter by width. Every hand calculation is for tt.

The unbuffered form:

{hand_items}

The glean_xor2_1 form:

{buffered_items}

## 6 Findings

{(chr(10) * 2).join(verdict_lines)}

## 7 Run

The figures were made by the command `{COMMAND}`. It writes its decks and logs under build/probes/{PROBE}/. No other corner, temperature, supply or device size was run, both inputs were never switched together, and no layout or extracted netlist exists to run.
"""
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    kit = common.kit_folder()
    common.fresh_folder(RUNS)
    form_list = forms()
    buffered = form_list[1]

    # cases, charges and excursions
    decks = []
    for form in form_list:
        decks += [driven_deck(form, kit, TYPICAL, 0, load) for load in (LIGHT_LOAD, HEAVY_LOAD)]
        decks += [disturb_deck(form, kit, inverter_load) for inverter_load in (False, True)]
        decks += [excursion_deck(form, kit, corner, static, level)
                  for corner, static, level in itertools.product(CORNERS, PINS, (0, 1))]
    decks += [driven_deck(buffered, kit, corner, b_level, load)
              for corner, b_level, load in itertools.product(CORNERS, (0, 1),
                                                             (LIGHT_LOAD, HEAVY_LOAD))
              if (corner, b_level) != (TYPICAL, 0)]
    values = common.simulate_all(kit, RUNS, decks)

    # ideal ramps matched to each form's driver slew
    slews = {form.key: values[driven_name(form, TYPICAL, 0, LIGHT_LOAD)]["slew_a"]
             for form in form_list}
    values.update(common.simulate_all(kit, RUNS, [ramp_deck(form, kit, slews[form.key])
                                                  for form in form_list]))

    # settled levels
    for form in form_list:
        for name in (driven_name(form, TYPICAL, 0, LIGHT_LOAD),
                     driven_name(form, TYPICAL, 0, HEAVY_LOAD), f"{form.key}_ramp_heavy"):
            common.settled(name, "x_start", values[name]["x_start"], 0.0, TYPICAL.vdd, SETTLED)
            common.settled(name, "x_end", values[name]["x_end"], TYPICAL.vdd, TYPICAL.vdd,
                           SETTLED)
        for name in (f"{form.key}_disturb_heavy", f"{form.key}_disturb_inverters"):
            common.settled(name, "x_start", values[name]["x_start"], TYPICAL.vdd, TYPICAL.vdd,
                           SETTLED)
            common.settled(name, "x_end", values[name]["x_end"], 0.0, TYPICAL.vdd, SETTLED)
        ramped = values[f"{form.key}_ramp_heavy"]["slew_a"]
        if abs(ramped / slews[form.key] - 1) > SLEW_MATCH:
            raise ProbeError(f"deck {form.key}_ramp_heavy: slew {ramped:.4g} s does not "
                             f"match the {slews[form.key]:.4g} s of its driven deck")
    for corner, b_level in itertools.product(CORNERS, (0, 1)):
        for load in (LIGHT_LOAD, HEAVY_LOAD):
            name = driven_name(buffered, corner, b_level, load)
            start, end = (0.0, corner.vdd) if b_level == 0 else (corner.vdd, 0.0)
            common.settled(name, "x_start", values[name]["x_start"], start, corner.vdd, SETTLED)
            common.settled(name, "x_end", values[name]["x_end"], end, corner.vdd, SETTLED)

    # figures
    estimates = {"unbuffered": hand_unbuffered(form_list[0].cell),
                 "glean_xor2_1": hand_buffered(buffered.cell)}
    table = []
    for form in form_list:
        table += figures(form, estimates[form.key], values)
    found = []
    for form, corner, static, level in itertools.product(form_list, CORNERS, PINS, (0, 1)):
        found += excursions(form, corner, static, level,
                            values[excursion_name(form, corner, static, level)])
    excursion_value = find_excursion(found, "glean_xor2_1", "tt", "a", 1, "rise").value
    excursion_figure = Figure("glean_xor2_1", "excursion_a_high_b_rising", 2,
                              excursion_name(buffered, TYPICAL, "a", 1), excursion_value,
                              0.01, "%", estimates["glean_xor2_1"]["excursion"], False)
    charge_list = charges(buffered, values)

    for figure in table + [excursion_figure]:
        print(f"{figure.form} {figure.name} = {show(figure.value, figure.scale, figure.unit)}")
    for row in worst_rows(found, form_list)[2:]:
        print(row)
    for item in charge_list:
        print(f"glean_xor2_1 pin A charge {item.corner} B={item.b_level}: "
              f"{show(item.light, 1e-15, 'fF')} and {show(item.heavy, 1e-15, 'fF')}, "
              f"ratio {item.ratio:.3f}")

    hands = {"unbuffered": hand_text_unbuffered(estimates["unbuffered"]),
             "glean_xor2_1": hand_text_buffered(estimates["glean_xor2_1"])}
    verdict_lines = [line for form in form_list for line in verdicts(form, table)]
    write_report(form_list, table, hands, verdict_lines, found, charge_list,
                 {key: slew / (SLEW_HIGH - SLEW_LOW) for key, slew in slews.items()},
                 (excursion_value, estimates["glean_xor2_1"]["excursion"]))

    # checks
    failures = []
    over = [item.deck for item in found
            if item.form == "glean_xor2_1" and item.value >= DISTURB_BOUND]
    if over:
        failures.append("glean_xor2_1 misses the excursion bound in " + ", ".join(over))
    heavy = [f"{item.corner} B={item.b_level}" for item in charge_list
             if item.ratio > CHARGE_BOUND]
    if heavy:
        failures.append("glean_xor2_1 misses the charge ratio bound at " + ", ".join(heavy))
    misses = [f"{figure.form} {figure.name} (deck {figure.deck})"
              for figure in table + [excursion_figure]
              if not figure.bound
              and not 1 / HAND_FACTOR <= figure.value / figure.hand <= HAND_FACTOR]
    if misses:
        failures.append("simulated and hand figures differ by more than a factor of "
                        f"{HAND_FACTOR:g}: " + ", ".join(misses))
    if failures:
        raise ProbeError("; ".join(failures))

if __name__ == "__main__":
    common.run_main(PROBE, main)
