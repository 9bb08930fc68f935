# ----------------------------------------------------------------------
# common.py    Deck runs, cell reading and kit figures for probes
# ----------------------------------------------------------------------

import collections
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT     = pathlib.Path(__file__).resolve().parent.parent
KIT_NAME = "ihp-sg13g2"
SEED     = 1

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

# sg13g2_inv_1 typical Liberty tables
TABLE_SLEWS     = (18.6e-12, 96.6e-12)
TABLE_LIGHT     = (1e-15, 23.4e-15)
RISE_DELAY      = ((20.5647e-12, 84.8969e-12), (39.8334e-12, 127.379e-12))
RISE_TRANSITION = ((12.6307e-12, 100.854e-12), (29.4124e-12, 110.169e-12))
TABLE_HEAVY     = (0.18e-12, 0.30e-12)
RISE_HEAVY      = (0.518173e-9, 0.849492e-9)
FALL_HEAVY      = (0.417664e-9, 0.682390e-9)
INV_PIN         = 2.87e-15
INV_NMOS_WIDTH  = 0.74e-6
INV_PMOS_WIDTH  = 1.12e-6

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
# Errors and the kit
# ----------------------------------------------------------------------

class ProbeError(Exception):
    pass


def run_main(probe, function):
    try:
        function()
    except ProbeError as error:
        sys.exit(f"{probe}: {error}")


def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise ProbeError("PDK_ROOT is not set")
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_NAME
    if not kit.is_dir():
        raise ProbeError(f"kit folder {kit} does not exist")
    return kit

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

def deck_header(title, kit, corner):
    models  = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    library = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return f"""\
* {title}
.lib {models} {corner.section}
.include {library}
.temp {corner.temperature}
.option seed={SEED}
"""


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
# Running and parsing
# ----------------------------------------------------------------------

Deck = collections.namedtuple("Deck", "name text measures")

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?:\s|$)")


def read_measures(deck, lines, measures):
    for line in lines:
        if line.lstrip().lower().startswith("error") or "failed" in line.lower():
            raise ProbeError(f"deck {deck}: {line.strip()}")

    values = {}
    for line in lines:
        match = MEASURE.match(line)
        if not match or match.group(1) not in measures:
            continue
        if match.group(1) in values:
            raise ProbeError(f"deck {deck}: {match.group(1)} is reported twice")
        values[match.group(1)] = float(match.group(2))
    missing = [measure for measure in measures if measure not in values]
    if missing:
        raise ProbeError(f"deck {deck}: no readable result for " + ", ".join(missing))
    return values


def run_deck(kit, runs, name, text):
    folder = runs / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.cir").write_text(text)

    # ngspice built with OpenMP runs two threads unless num_threads is set at start-up.
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    # The kit's .spiceinit finds its OSDI models through PDK, which may name another kit.
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=KIT_NAME, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.cir"],
                                cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise ProbeError(f"deck {name}: ngspice is not on PATH") from None
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ProbeError(f"deck {name}: ngspice exited with code {result.returncode}")

    log = folder / f"{name}.log"
    if not log.exists():
        raise ProbeError(f"deck {name}: ngspice wrote no log")
    return log.read_text(errors="replace").splitlines()


def fresh_folder(runs):
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir(parents=True)


def simulate(kit, runs, name, text, measures):
    return read_measures(name, run_deck(kit, runs, name, text), measures)


def simulate_all(kit, runs, decks):
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise ProbeError("two decks share a name")

    # one single-threaded ngspice process for each deck
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = pool.map(lambda deck: simulate(kit, runs, deck.name, deck.text,
                                                 deck.measures), decks)
        return dict(zip(names, results))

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


def slope_resistance(delays):
    return (delays[1] - delays[0]) / (TABLE_HEAVY[1] - TABLE_HEAVY[0]) / 0.69


PULL_UP   = slope_resistance(RISE_HEAVY)
PULL_DOWN = slope_resistance(FALL_HEAVY)


def resistance(device):
    if device.model == "sg13_lv_pmos":
        return PULL_UP * INV_PMOS_WIDTH / device.width
    return PULL_DOWN * INV_NMOS_WIDTH / device.width


def saturation_current(device, vdd):
    return 0.75 * vdd / resistance(device)


def linear_resistance(device, vdd):
    return (vdd - THRESHOLD) / (2 * saturation_current(device, vdd))


def interpolate(table, slew, load):
    slew_part = (slew - TABLE_SLEWS[0]) / (TABLE_SLEWS[1] - TABLE_SLEWS[0])
    load_part = (load - TABLE_LIGHT[0]) / (TABLE_LIGHT[1] - TABLE_LIGHT[0])
    rows = [row[0] + load_part * (row[1] - row[0]) for row in table]
    return rows[0] + slew_part * (rows[1] - rows[0])


# sg13g2_inv_1 devices as drivers
INV_NMOS = Device("XN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", INV_NMOS_WIDTH, 0.13e-6)
INV_PMOS = Device("XP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", INV_PMOS_WIDTH, 0.13e-6)


def show(value, scale, unit):
    return f"{value / scale:.4g} {unit}"
