# ----------------------------------------------------------------------
# common.py    Corners, conditions, cell reading and kit figures for probes
# ----------------------------------------------------------------------

import collections
import functools
import pathlib
import re
import sys

# a probe runs as python3 probes/NAME.py, which puts only probes/ on the path
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glean import kitlib                                              # noqa: E402
from glean.kitlib import KitLibError                                  # noqa: E402
from glean.spice import (Deck, SpiceError, deck_header, fresh_folder,  # noqa: E402,F401
                         kit_folder, read_measures, simulate_all)

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

Corner = collections.namedtuple("Corner", "name section vdd temperature")

TYPICAL = Corner("tt", "mos_tt", 1.20, 25)
SLOW    = Corner("ss", "mos_ss", 1.08, 125)
CORNERS = (TYPICAL, SLOW)

# ----------------------------------------------------------------------
# Conditions every cell probe shares
# ----------------------------------------------------------------------

HEAVY_LOAD     = 300e-15
LOAD_INVERTERS = 4

EDGE_START     = 1e-9
EDGE           = 50e-12
TIME_STEP      = 10e-12

SETTLED        = 0.01
DISTURB_BOUND  = 0.10

# ----------------------------------------------------------------------
# Kit figures for hand calculations
# ----------------------------------------------------------------------

INVERTER        = "sg13g2_inv_1"
INV_NMOS_WIDTH  = 0.74e-6
INV_PMOS_WIDTH  = 1.12e-6

# sg13g2_inv_1 figures of the kit's typical Liberty, arc A to Y: the two fastest slews
# and the two lightest loads with the rise delay and transition between them, the two
# heaviest loads with the rise and fall delays at the fastest slew, and pin A's capacitance
Inverter = collections.namedtuple("Inverter", "slews light rise_delay rise_transition "
                                              "heavy rise_heavy fall_heavy pin")


@functools.cache
def inverter():
    cell = kitlib.read_cell(kitlib.typical_liberty(kit_folder()), INVERTER,
                            arcs=[("A", "Y")], pins=["A"])
    arc  = cell.arcs["A", "Y"]
    return Inverter(arc.slews[:2], arc.loads[:2],
                    tuple(row[:2] for row in arc.cell_rise[:2]),
                    tuple(row[:2] for row in arc.rise_transition[:2]),
                    arc.loads[-2:], arc.cell_rise[0][-2:], arc.cell_fall[0][-2:],
                    cell.capacitance["A"])

# lv oxide thickness, junction capacitance per area and per perimeter
PERMITTIVITY    = 3.9 * 8.854e-12
OXIDE           = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
JUNCTION_AREA   = {"sg13_lv_nmos": 0.976e-3,  "sg13_lv_pmos": 0.863e-3}
JUNCTION_EDGE   = {"sg13_lv_nmos": 2.53e-11,  "sg13_lv_pmos": 3.19e-11}

# gate overlap on each side, the models' lov for schematics
OVERLAP         = {"sg13_lv_nmos": 2.9423e-8, "sg13_lv_pmos": 2.5254e-8}

# The kit model sizes an undrawn diffusion 0.34 um long.
DIFFUSION       = 0.34e-6

# The threshold is an assumed round value, because the PSP models give none directly.
THRESHOLD       = 0.4

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

class ProbeError(Exception):
    pass


def run_main(probe, function):
    # a deck run, a kit Liberty or a probe check that gives no true figure
    try:
        function()
    except (ProbeError, SpiceError, KitLibError) as error:
        sys.exit(f"{probe}: {error}")

# ----------------------------------------------------------------------
# Deck text beyond the header
# ----------------------------------------------------------------------

def ramp(start_level, end_level, start, duration):
    return (f"PWL(0 {start_level:g} {start:g} {start_level:g} "
            f"{start + duration:g} {end_level:g})")


def pulse(start_level, end_level, first, second, duration):
    return (f"PWL(0 {start_level:g} {first:g} {start_level:g} "
            f"{first + duration:g} {end_level:g} {second:g} {end_level:g} "
            f"{second + duration:g} {start_level:g})")


def transient(step, stop):
    return f".tran {step:g} {stop:g} 0 {step:g}"

# ----------------------------------------------------------------------
# Levels and worst cases
# ----------------------------------------------------------------------

def excursion(highest, lowest, rail, vdd):
    if not 0 < vdd:
        raise ProbeError(f"supply {vdd} V is not positive")
    if lowest > highest:
        raise ProbeError(f"lowest level {lowest} V lies above highest {highest} V")
    return max(abs(highest - rail), abs(lowest - rail)) / vdd


def worst(items, key):
    items = list(items)
    if not items:
        raise ProbeError("no value to take the worst of")
    return max(items, key=key)


def settled(deck, node, value, level, vdd, fraction):
    if abs(value - level) > fraction * vdd:
        raise ProbeError(f"deck {deck}: {node} is {value:.4f} V, not within "
                         f"{fraction:.0%} of VDD of {level:.2f} V")

# ----------------------------------------------------------------------
# Cell schematics
# ----------------------------------------------------------------------

Device = collections.namedtuple("Device", "name drain gate source bulk model width length")
Cell   = collections.namedtuple("Cell", "name ports pins devices")

SCALE   = {"": 1.0, "u": 1e-6, "n": 1e-9}
NUMBER  = re.compile(r"^([0-9]+(?:\.[0-9]*)?)([un]?)$")
PININFO = re.compile(r"^\*\.PININFO((?:\s+\w+:[IOB])+)\s*$")


def size(path, device, text):
    match = NUMBER.match(text)
    if not match:
        raise ProbeError(f"{path}: device {device} has an unreadable size {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_device(path, fields):
    name = fields[0]
    if len(fields) < 6 or fields[5] not in OXIDE:
        raise ProbeError(f"{path}: device {name} is not 'd g s b' and a kit lv MOS")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or key.lower() in parameters:
            raise ProbeError(f"{path}: device {name} has an unreadable parameter {field}")
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise ProbeError(f"{path}: device {name} lacks w or l")
    drain, gate, source, bulk = (node.upper() for node in fields[1:5])
    return Device(name, drain, gate, source, bulk, fields[5],
                  size(path, name, parameters["w"]), size(path, name, parameters["l"]))


def parse_cell(text, name, source):
    ports, pins, devices, inside = None, None, [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = [port.upper() for port in fields[2:]], True
        elif not inside:
            continue
        elif keyword == ".ends":
            break
        elif fields[0].startswith("*.PININFO"):
            match = PININFO.match(line.strip())
            if not match:
                raise ProbeError(f"{source}: unreadable pin line {line.strip()}")
            pins = dict(pin.upper().split(":") for pin in match.group(1).split())
        elif fields[0].startswith("*"):
            continue
        elif keyword.startswith("x"):
            devices.append(read_device(source, fields))
        else:
            raise ProbeError(f"{source}: unreadable line {line.strip()}")
    else:
        raise ProbeError(f"{source}: subcircuit {name} is missing or not ended")

    if pins is None or sorted(pins) != sorted(ports):
        raise ProbeError(f"{source}: pin line does not list the ports of {name}")
    if not devices:
        raise ProbeError(f"{source}: subcircuit {name} holds no device")
    return Cell(name, ports, pins, devices)


def read_cell(path, name):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ProbeError(f"{path}: {error.strerror}") from None
    return parse_cell(text, name, path)


def find_device(cell, name):
    for device in cell.devices:
        if device.name == name:
            return device
    raise ProbeError(f"cell {cell.name}: no device {name}")


def require_node(cell, node):
    if not any(node in (device.drain, device.gate, device.source) for device in cell.devices):
        raise ProbeError(f"cell {cell.name}: no device reaches node {node}")

# ----------------------------------------------------------------------
# Hand-calculation helpers
# ----------------------------------------------------------------------

def gate_capacitance(device):
    return PERMITTIVITY / OXIDE[device.model] * device.width * device.length


def overlap_capacitance(device):
    return PERMITTIVITY / OXIDE[device.model] * device.width * OVERLAP[device.model]


def junction_capacitance(device):
    return (JUNCTION_AREA[device.model] * device.width * DIFFUSION
            + JUNCTION_EDGE[device.model] * 2 * (device.width + DIFFUSION))


def gates_on(cell, node):
    require_node(cell, node)
    return sum(gate_capacitance(device) for device in cell.devices if device.gate == node)


def junctions_on(cell, node, model=None):
    require_node(cell, node)
    return sum(junction_capacitance(device) for device in cell.devices
               if node in (device.drain, device.source) and model in (None, device.model))


def slope_resistance(delays, loads):
    return (delays[1] - delays[0]) / (loads[1] - loads[0]) / 0.69


def resistance(device):
    figures = inverter()
    if device.model == "sg13_lv_pmos":
        return slope_resistance(figures.rise_heavy, figures.heavy) * INV_PMOS_WIDTH / device.width
    return slope_resistance(figures.fall_heavy, figures.heavy) * INV_NMOS_WIDTH / device.width


def saturation_current(device, vdd):
    return 0.75 * vdd / resistance(device)


def linear_resistance(device, vdd):
    return (vdd - THRESHOLD) / (2 * saturation_current(device, vdd))


def interpolate(table, slew, load):
    slews, light = inverter().slews, inverter().light
    slew_part = (slew - slews[0]) / (slews[1] - slews[0])
    load_part = (load - light[0]) / (light[1] - light[0])
    rows = [row[0] + load_part * (row[1] - row[0]) for row in table]
    return rows[0] + slew_part * (rows[1] - rows[0])


# sg13g2_inv_1 devices as drivers
INV_NMOS = Device("XN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", INV_NMOS_WIDTH, 0.13e-6)
INV_PMOS = Device("XP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", INV_PMOS_WIDTH, 0.13e-6)


def show(value, scale, unit):
    return f"{value / scale:.4g} {unit}"
