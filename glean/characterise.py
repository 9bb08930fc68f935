# ----------------------------------------------------------------------
# characterise.py    Timing, energy and leakage from extracted netlists
# ----------------------------------------------------------------------

import argparse
import collections
import concurrent.futures
import dataclasses
import pathlib
import re
import sys
import time

import klayout.db as db

from glean import describe, kitlib, liberty, spice
from glean.decks import (CharacteriseError, Corner, Setup, leakage_deck, leakage_names,
                         read_values, states, sweep_deck, sweep_names, sweeps)
from glean.tables import Leakage, cell_model, state_key, sweep_points

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"

# ----------------------------------------------------------------------
# Corners and the kit's grid
# ----------------------------------------------------------------------

def read_corners(path):
    """The [[corner]] tables of a limits file, each with name, process, vdd and temp."""
    table = describe.read_toml(path, CharacteriseError, "limits")
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not entries:
        raise CharacteriseError(f"{path}: no [[corner]] is given")

    corners = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise CharacteriseError(f"{path}: corner {number} is not a table")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{path}: corner {number} lacks {', '.join(missing)}")
        for key in ("name", "process"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise CharacteriseError(f"{path}: corner {number} has {key} {entry[key]!r}")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise CharacteriseError(f"{path}: corner {entry['name']} has {key} "
                                        f"{entry[key]!r}, which is no number")
        if entry["vdd"] <= 0:
            raise CharacteriseError(f"{path}: corner {entry['name']} has vdd {entry['vdd']!r}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                              float(entry["temp"])))
    return corners


def kit_setup(kit, corner):
    path = kitlib.corner_liberty(kit, corner.name)
    try:
        thresholds, templates = kitlib.read_header(path, (DELAY_TEMPLATE, POWER_TEMPLATE))
    except kitlib.KitLibError as error:
        raise CharacteriseError(f"corner {corner.name}: {error}") from None
    if templates[DELAY_TEMPLATE] != templates[POWER_TEMPLATE]:
        raise CharacteriseError(f"{path}: {DELAY_TEMPLATE} and {POWER_TEMPLATE} "
                                "have different index grids")
    if thresholds["slew_derate_from_library"] != 1:
        raise CharacteriseError(f"{path}: slew_derate_from_library is "
                                f"{thresholds['slew_derate_from_library']}, and only 1 is read")
    slews, loads = templates[DELAY_TEMPLATE]
    return Setup(corner, tuple(slews), tuple(loads), thresholds)

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)


def netlist_ports(path, description):
    """The port order of the extracted netlist, which must hold the description's ports."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the extracted netlist "
                                f"({error.strerror})") from None
    found = [SUBCKT.match(line) for line in lines]
    found = [match for match in found if match and match.group(1) == description.name]
    if len(found) != 1:
        raise CharacteriseError(f"{path}: {len(found)} .subckt {description.name} lines, not one")
    ports = found[0].group(2).split()
    if sorted(ports) != sorted(port.name for port in description.ports):
        raise CharacteriseError(f"{path}: ports {' '.join(ports)} differ from the "
                                f"description's {' '.join(p.name for p in description.ports)}")
    if len({port.lower() for port in ports}) != len(ports):
        raise CharacteriseError(f"{path}: two ports differ only in case, which ngspice merges")
    return ports
DEVICE = re.compile(r"^\s*[xm]\S*\s.*\bsg13_\w+", re.IGNORECASE)


def kind_of(description, netlist):
    """fill or decap for a cell with no signal pin (decap when it holds a device), else None."""
    if description.signals():
        return None
    lines = pathlib.Path(netlist).read_text().splitlines()
    return "decap" if any(DEVICE.match(line) for line in lines) else "fill"


def lef_area(path, name):
    """The area in um2 of a macro's outline in its LEF."""
    if not pathlib.Path(path).is_file():
        raise CharacteriseError(f"{path}: no such LEF")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CharacteriseError(f"{path}: not a readable LEF ({error})") from None
    cell = layout.cell(name)
    outline = [index for index in layout.layer_indexes()
               if layout.get_info(index).name == "OUTLINE"]
    if cell is None or len(outline) != 1:
        raise CharacteriseError(f"{path}: no macro {name} with an outline")
    box = cell.bbox_per_layer(outline[0])
    if box.empty():
        raise CharacteriseError(f"{path}: macro {name} has an empty outline")
    return box.width() * box.height() * layout.dbu ** 2

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Cell:
    description: describe.Description
    netlist:     pathlib.Path
    area:        float
    ports:       list


@dataclasses.dataclass
class Job:
    cell:  Cell
    setup: Setup
    name:  str
    text:  str
    sweep: object
    names: dict

    @property
    def key(self):
        return self.cell.description.name, self.setup.corner.name


def plan(cells, setups):
    jobs = []
    for setup in setups:
        for cell in cells:
            description = cell.description
            jobs.append(Job(cell, setup, "leakage",
                            leakage_deck(description, setup, cell.netlist, cell.ports), None,
                            leakage_names(description)))
            for sweep in sweeps(description):
                jobs.append(Job(cell, setup, sweep.name,
                                sweep_deck(description, setup, cell.netlist, cell.ports, sweep),
                                sweep, sweep_names(setup, sweep)))
    return jobs


def run_job(kit, runs, job):
    folder = runs / job.setup.corner.name / job.cell.description.name
    deck = folder / job.name / f"{job.name}.cir"
    try:
        lines = spice.run_deck(kit, folder, job.name, job.text)
    except spice.SpiceError as error:
        reason = str(error).removeprefix(f"deck {job.name}: ")
        raise CharacteriseError(f"deck {deck}: {reason}") from None
    except OSError as error:
        raise CharacteriseError(f"deck {deck}: {error}") from None
    values = read_values(deck, lines, job.names, job.names.get)
    if job.sweep is None:
        return values
    return sweep_points(job.setup, job.sweep, values, deck)


def assemble(cell, setup, done):
    """The cell's model at one corner from the results of its jobs."""
    description = cell.description
    leakage = {state_key(dict(state)): Leakage(done["leakage"][f"p_{number}"],
                                               done["leakage"][f"l_{number}"])
               for number, state in enumerate(states(description))}
    kind = kind_of(description, cell.netlist)
    if kind:
        return liberty.CellModel(description.name, cell.area,
                                 [(state, watts.total) for state, watts in leakage.items()],
                                 [], [], kind)
    results = [(sweep, done[sweep]) for sweep in sweeps(description)]
    return cell_model(description, setup, results, leakage, cell.area)


def progress(line):
    print(line, flush=True)


def characterise(cells, setups, runs, workers, report=progress):
    """Every cell's model at every corner, from a pool of single-threaded runs."""
    kit = spice.kit_folder()

    # corner by corner, the largest cells first, so that each cell is done in turn and
    # the pool's last runs are short
    corners = [setup.corner.name for setup in setups]
    jobs = sorted(plan(cells, setups),
                  key=lambda job: (corners.index(job.setup.corner.name),
                                   -job.cell.netlist.stat().st_size, job.sweep is None))
    runs_of = collections.Counter(job.key for job in jobs)
    pending = collections.Counter(runs_of)
    done = collections.defaultdict(dict)
    failed = collections.defaultdict(list)
    models = collections.defaultdict(list)
    start = time.monotonic()

    # a failed run stops its cell: the worker that saw it marks the cell, and runs of
    # the cell that start after that are dropped
    stopped = set()

    def attempt(job):
        if job.key in stopped:
            return None
        try:
            return run_job(kit, runs, job)
        except CharacteriseError:
            stopped.add(job.key)
            raise

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(attempt, job): (number, job) for number, job in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            number, job = futures[future]
            pending[job.key] -= 1
            try:
                done[job.key]["leakage" if job.sweep is None else job.sweep] = future.result()
            except CharacteriseError as error:
                failed[job.key].append((number, str(error)))
            if pending[job.key]:
                continue

            name, corner = job.key
            if not failed[job.key]:
                try:
                    models[corner].append(assemble(job.cell, job.setup, done[job.key]))
                except CharacteriseError as error:
                    failed[job.key].append((len(jobs), f"{name} at {corner}: {error}"))
            status = "failed" if failed[job.key] else "done"
            report(f"characterise: {name} at {corner} {status}, {runs_of[job.key]} runs, "
                   f"{time.monotonic() - start:.0f} s since the start")

    # the first failure of each cell in the order of the plan
    messages = [min(failed[key])[1] for key in sorted(failed) if failed[key]]
    if messages:
        raise CharacteriseError("\n".join(messages))
    return models

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glean.characterise",
                                     description="Characterise extracted GLEAN cells into "
                                                 "Liberty at every corner of a limits file.")
    parser.add_argument("descriptions", nargs="*", help="cells/CELL.toml of each cell")
    parser.add_argument("--limits", required=True, help="the limits file that gives the corners")
    parser.add_argument("--corners", action="store_true",
                        help="print the names of the limits file's corners and stop")
    parser.add_argument("--extracted", default="build/extracted",
                        help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--runs", default="build/char", help="folder of the ngspice runs")
    parser.add_argument("--out", default="build/lib", help="folder of CORNER/glean.lib")
    parser.add_argument("--workers", type=int, default=spice.workers())
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        corners = read_corners(arguments.limits)
        if arguments.corners:
            print(" ".join(corner.name for corner in corners))
            return 0
        if not arguments.descriptions:
            raise CharacteriseError("no cell description is given")
        if arguments.workers < 1:
            raise CharacteriseError(f"--workers {arguments.workers} is less than one")
        kit = spice.kit_folder()
        setups = [kit_setup(kit, corner) for corner in corners]
        descriptions = [describe.load(path) for path in arguments.descriptions]
        names = [description.name for description in descriptions]
        for description in descriptions:
            if names.count(description.name) > 1:
                raise CharacteriseError(f"{description.path}: {description.name} is given twice")
        cells = []
        for description in descriptions:
            netlist = pathlib.Path(arguments.extracted) / f"{description.name}.spice"
            ports = netlist_ports(netlist, description)
            area = lef_area(pathlib.Path(arguments.lef) / f"{description.name}.lef",
                            description.name)
            cells.append(Cell(description, netlist, area, ports))
        models = characterise(cells, setups, pathlib.Path(arguments.runs), arguments.workers)
    except (CharacteriseError, describe.DescriptionError, spice.SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    sources = [str(cell.netlist) for cell in cells]
    for setup in setups:
        header = liberty.Header(setup.corner, setup.thresholds, setup.slews, setup.loads,
                                DELAY_TEMPLATE, POWER_TEMPLATE, "glean/characterise.py", sources)
        path = pathlib.Path(arguments.out) / setup.corner.name / "glean.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library_text(header, models[setup.corner.name]))
        print(f"characterise: wrote {path}")
    print(f"characterise: {len(cells)} cells at {len(setups)} corners with {arguments.workers} "
          f"workers took {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
