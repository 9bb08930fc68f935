# ----------------------------------------------------------------------
# phases.py    Pin access of every cell pin at every track phase
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import sys
import threading
import time

from glean import openroad
from glean import platform as flow_platform
from glean import spice
from glean.template import TemplateError, lef_blocks, lef_number

OPENROAD       = "openroad"
SCRIPT         = pathlib.Path(__file__).resolve().with_name("phases.tcl")
TRACK_LAYER    = "Metal2"
ORIENTATIONS   = ("R0", "MY", "MX", "R180")
ROW_ORIENT     = {"R0": "R0", "MY": "R0", "MX": "MX", "R180": "MX"}
GROUP_ROW      = {"R0": 2, "MX": 5, "MY": 8, "R180": 11}
CORE_ROWS      = 14
SPACING        = 4      # cell widths from one instance to the next
FLOW_SETTINGS  = ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER", "IO_PLACER_H", "IO_PLACER_V",
                  "SC_LEF")
IDENTIFIER     = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
GRID           = 10000  # steps per um, the 0.1 nm that glean.platform rounds to


class PhasesError(Exception):
    """A check that cannot run or whose OpenROAD output cannot be read."""


# ----------------------------------------------------------------------
# Platform
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Setup:
    tech_lef:       str
    site_lef:       str
    tracks_file:    str
    site:           str
    site_width:     float
    site_height:    float
    core_margin:    float
    routing_layers: str
    io_horizontal:  str
    io_vertical:    str
    pitch:          float
    x_offset:       float
    step:           float
    count:          int


def existing(path, what):
    if not os.path.isfile(path):
        raise PhasesError(f"{path}: the platform's {what} does not exist")
    return path


def read_site_size(path, name):
    """Width and height of the named SITE of a LEF."""
    for kind, block, statements in lef_blocks(path):
        if kind != "SITE" or block != name:
            continue
        for statement in statements:
            if statement.words[0] == "SIZE":
                if len(statement.words) != 4 or statement.words[2] != "BY":
                    raise PhasesError(f"{path}:{statement.line}: SIZE is not 'W BY H'")
                return lef_number(path, statement, 1), lef_number(path, statement, 3)
        raise PhasesError(f"{path}: SITE {name} has no SIZE")
    raise PhasesError(f"{path}: no SITE {name}")


def read_setup(flow_home):
    """The platform files and settings a run uses, and the phases of its Metal2 grid."""
    platform = flow_platform.read_platform(flow_home)
    config = flow_platform.read_config(platform["config_source"], FLOW_SETTINGS)

    # config.mk names the cell LEF through a make variable
    site_lef = config["SC_LEF"].replace("$(PLATFORM_DIR)", platform["dir"])
    if "$" in site_lef:
        raise PhasesError(f"{platform['config_source']}: SC_LEF '{config['SC_LEF']}' names "
                          f"a make variable other than PLATFORM_DIR")
    site_lef = existing(os.path.abspath(site_lef), "cell LEF (SC_LEF)")
    tech_lef = existing(os.path.abspath(platform["tech_lef"]), "technology LEF")

    width, height = read_site_size(site_lef, platform["site"])
    track = platform["tracks"][TRACK_LAYER]
    step, count = flow_platform.phase_grid(track["x_pitch"], width)
    return Setup(tech_lef=tech_lef, site_lef=site_lef,
                 tracks_file=os.path.abspath(platform["tracks_source"]), site=platform["site"],
                 site_width=width, site_height=height, core_margin=platform["core_margin"],
                 routing_layers=f"{config['MIN_ROUTING_LAYER']}-{config['MAX_ROUTING_LAYER']}",
                 io_horizontal=config["IO_PLACER_H"], io_vertical=config["IO_PLACER_V"],
                 pitch=track["x_pitch"], x_offset=track["x_offset"], step=step, count=count)


def origin_on_grid(origin, offset, step):
    """Whether the core origin less the track offset is a whole number of phase steps."""
    return round((origin - offset) * GRID) % round(step * GRID) == 0

# ----------------------------------------------------------------------
# Cell abstracts
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Cell:
    name:   str
    lef:    str
    width:  float
    height: float
    pins:   tuple


def plain_name(path, kind, name):
    if not IDENTIFIER.fullmatch(name):
        raise PhasesError(f"{path}: {kind} '{name}' is not a plain Verilog name")
    return name


def read_cell(path):
    """The one MACRO of a cell LEF, with its signal pins in LEF order."""
    macros = [block for block in lef_blocks(path) if block[0] == "MACRO"]
    if len(macros) != 1:
        raise PhasesError(f"{path}: {len(macros)} MACRO blocks, exactly one expected")
    _, name, statements = macros[0]
    plain_name(path, "MACRO", name)

    size, pins, pin, use = None, [], None, None
    for statement in statements[1:]:
        words = statement.words
        if pin is None:
            if statement.header and words[0] == "PIN" and len(words) == 2:
                pin, use = words[1], None
            elif words[0] == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    raise PhasesError(f"{path}:{statement.line}: SIZE is not 'W BY H'")
                size = lef_number(path, statement, 1), lef_number(path, statement, 3)
        elif words[0] == "USE" and len(words) == 2:
            use = words[1].upper()
        elif words[0] == "END" and len(words) == 2 and words[1] == pin:
            if use is None:
                raise PhasesError(f"{path}: PIN {pin} of {name} has no USE")
            if use == "SIGNAL":
                pins.append(plain_name(path, "PIN", pin))
            pin = None
    if pin is not None:
        raise PhasesError(f"{path}: PIN {pin} of {name} has no END {pin}")
    if size is None or min(size) <= 0:
        raise PhasesError(f"{path}: MACRO {name} has no SIZE")
    return Cell(name=name, lef=path, width=size[0], height=size[1], pins=tuple(pins))

# ----------------------------------------------------------------------
# Placements and run inputs
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Placement:
    name:   str
    orient: str
    phase:  int
    column: int
    row:    int


def plan(cell, setup):
    """Every orientation at every phase, one row per orientation, far apart.

    A column is counted in sites from the core origin, so its phase is the
    column modulo the phase count. The column step is one more than a
    multiple of the count, so each step moves on by one phase.
    """
    width = math.ceil(round(cell.width / setup.site_width, 4))
    count = setup.count
    step = SPACING * width
    while (step - 1) % count:
        step += 1
    first = count * math.ceil(2 * width / count)

    placements = [Placement(f"{orient.lower()}_p{phase}", orient, phase,
                            first + phase * step, GROUP_ROW[orient])
                  for orient in ORIENTATIONS for phase in range(count)]
    span = first + (count - 1) * step + 3 * width
    return placements, span


def utilization(cell, setup, instances, span):
    """The percentage that gives a square core wide and tall enough for the plan.

    Two rows of slack cover the core edges that the floorplan snaps inwards
    onto the site grid.
    """
    side = max(span * setup.site_width, CORE_ROWS * setup.site_height) + 2 * setup.site_height
    return 100 * instances * cell.width * cell.height / side ** 2


def tcl_word(text):
    if any(character in str(text) for character in "{}\\"):
        raise PhasesError(f"'{text}' holds a brace or backslash, which the run script cannot take")
    return "{" + str(text) + "}"


def verilog_text(cell, pin, placements):
    ports = ",\n".join(f"  input in_{placement.name}" for placement in placements)
    instances = "".join(f"  {cell.name} {placement.name} (.{pin}(in_{placement.name}));\n"
                        for placement in placements)
    return (f"// phases_top.v    generated by glean/qa/phases.py\n"
            f"module phases_top (\n{ports}\n);\n{instances}endmodule\n")


def setup_text(cell, pin, setup, placements, span):
    lefs = " ".join(tcl_word(path) for path in (setup.tech_lef, setup.site_lef,
                                                os.path.abspath(cell.lef)))
    rows = "".join(f"  {{{placement.name} {placement.orient} {placement.column} "
                   f"{placement.row}}}\n" for placement in placements)
    return f"""\
# setup.tcl    generated by glean/qa/phases.py
set phases(lefs)           [list {lefs}]
set phases(verilog)        phases_top.v
set phases(top)            phases_top
set phases(utilization)    {utilization(cell, setup, len(placements), span):.6f}
set phases(core_space)     {setup.core_margin}
set phases(site)           {tcl_word(setup.site)}
set phases(tracks)         {tcl_word(setup.tracks_file)}
set phases(track_layer)    {TRACK_LAYER}
set phases(routing_layers) {tcl_word(setup.routing_layers)}
set phases(io_horizontal)  {tcl_word(setup.io_horizontal)}
set phases(io_vertical)    {tcl_word(setup.io_vertical)}
set phases(pin)            {pin}
set phases(placements) {{
{rows}}}
"""

# ----------------------------------------------------------------------
# OpenROAD output
# ----------------------------------------------------------------------

FORMS = {
    "dbu":        re.compile(r"PHASES dbu (\d+)"),
    "origin":     re.compile(r"PHASES origin (-?\d+) (-?\d+)"),
    "tracks":     re.compile(r"PHASES tracks (\S+) (-?\d+) (\d+)"),
    "site":       re.compile(r"PHASES site (\S+) (\d+) (\d+)"),
    "placed":     re.compile(r"PHASES placed (\S+) (\S+) (-?\d+) (-?\d+) (\S+)"),
    "pin_access": re.compile(r"PHASES pin_access (complete|failed) ?(.*)"),
    "access":     re.compile(r"PHASES access (\S+) (\d+)"),
    "end":        re.compile(r"PHASES end"),
}
ONCE       = ("dbu", "origin", "tracks", "site", "pin_access", "end")
NO_ACCESS  = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.")


@dataclasses.dataclass
class Run:
    source:   str
    names:    tuple
    values:   dict
    placed:   dict
    complete: bool
    failing:  list
    access:   dict


def parse_run(lines, source, cell, pin, names):
    """The PHASES lines and DRT-0073 errors of one run's output, read strictly."""
    values, placed, failing, access = {}, {}, [], {}
    for where, text, kind, match in openroad.tagged_lines(lines, source, "PHASES", FORMS,
                                                          PhasesError):
        if kind:
            if kind == "pin_access" and (match.group(1) == "complete") != (match.group(2) == ""):
                raise PhasesError(f"{where}: cannot read '{text}'")
            fields = match.groups()
            if kind == "placed":
                if fields[0] in placed:
                    raise PhasesError(f"{where}: {fields[0]} is placed twice")
                placed[fields[0]] = (fields[1], int(fields[2]), int(fields[3]), fields[4])
            elif kind == "access":
                if fields[0] in access:
                    raise PhasesError(f"{where}: access points of {fields[0]} given twice")
                access[fields[0]] = int(fields[1])
            else:
                if kind in values:
                    raise PhasesError(f"{where}: a second PHASES {kind} line")
                values[kind] = fields
        elif NO_ACCESS.fullmatch(text):
            instance, named_pin, master = NO_ACCESS.fullmatch(text).groups()
            if instance not in names or named_pin != pin or master != cell:
                raise PhasesError(f"{where}: '{text}' names no placement of {cell} {pin}")
            if instance in failing:
                raise PhasesError(f"{where}: {instance} is named twice")
            failing.append(instance)
        elif openroad.ERROR_LINE.search(text):
            raise PhasesError(f"{where}: openroad reported '{text}'")

    missing = [kind for kind in ONCE if kind not in values]
    if missing:
        raise PhasesError(f"{source}: no PHASES {', '.join(missing)} line")
    if set(placed) != set(names):
        unplaced = sorted(set(names) - set(placed)) + sorted(set(placed) - set(names))
        raise PhasesError(f"{source}: placements not as planned: {', '.join(unplaced)}")

    complete = values["pin_access"][0] == "complete"
    if complete and failing:
        raise PhasesError(f"{source}: pin_access completed yet named {', '.join(failing)}")
    if complete and set(access) != set(names):
        raise PhasesError(f"{source}: no access point count for "
                          f"{', '.join(sorted(set(names) - set(access)))}")
    if not complete and (values["pin_access"][1] != "DRT-0073" or not failing):
        raise PhasesError(f"{source}: pin_access stopped with '{values['pin_access'][1]}' "
                          f"and named {len(failing)} placements without access")
    if not complete and access:
        raise PhasesError(f"{source}: access point counts from a pin_access that stopped")
    return Run(source=source, names=tuple(names), values=values, placed=placed,
               complete=complete, failing=failing, access=access)


def check_geometry(run, placements, setup):
    """The run's origin, site, Metal2 grid and placements against the plan."""
    dbu = int(run.values["dbu"][0])
    origin_x, origin_y = (int(value) for value in run.values["origin"])
    layer, track_origin, track_step = run.values["tracks"]
    site, site_width, _ = run.values["site"]
    pitch, x_offset = round(setup.pitch * dbu), round(setup.x_offset * dbu)

    if site != setup.site or int(site_width) != round(setup.site_width * dbu):
        raise PhasesError(f"{run.source}: the rows are of site {site} {site_width} units wide, "
                          f"not {setup.site} {setup.site_width} um from {setup.site_lef}")
    if layer != TRACK_LAYER or int(track_step) != pitch or (int(track_origin) - x_offset) % pitch:
        raise PhasesError(f"{run.source}: the {layer} grid from {track_origin} by {track_step} "
                          f"units differs from {setup.tracks_file}")
    if not origin_on_grid(origin_x / dbu, setup.x_offset, setup.step):
        raise PhasesError(f"the core origin x {origin_x / dbu:g} um less the {TRACK_LAYER} "
                          f"x_offset {setup.x_offset:g} um of {setup.tracks_file} is not a "
                          f"multiple of the phase step {setup.step:g} um, so the "
                          f"{setup.count} phases tested are not those a block gives "
                          f"({run.source})")

    site_units = round(setup.site_width * dbu)
    offsets = {}
    for placement in placements:
        orient, x, _, row_orient = run.placed[placement.name]
        sites, rest = divmod(x - origin_x, site_units)
        if orient != placement.orient or row_orient != ROW_ORIENT[placement.orient]:
            raise PhasesError(f"{run.source}: {placement.name} is {orient} on a {row_orient} "
                              f"row, not {placement.orient} on a "
                              f"{ROW_ORIENT[placement.orient]} row")
        if rest or sites % setup.count != placement.phase:
            raise PhasesError(f"{run.source}: {placement.name} at x {x / dbu:g} um is not at "
                              f"phase {placement.phase}")
        offsets[placement.name] = ((x - x_offset) % pitch) / dbu
    return origin_x, offsets

# ----------------------------------------------------------------------
# Judgement of one pin
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Outcome:
    placement: Placement
    offset:    float
    access:    int


def judge_pin(placements, runs, offsets):
    """Each placement's access point count, or 0 where pin_access named it failing.

    Every placement must be named failing by exactly one run or be given at
    least one access point by a run that completed, and never both.
    """
    failing, confirmed = {}, {}
    for run in runs:
        for name in run.failing:
            if name in failing:
                raise PhasesError(f"{run.source}: {name} was named failing by "
                                  f"{failing[name]} as well")
            failing[name] = run.source
        confirmed.update({name: (count, run.source) for name, count in run.access.items()})

    outcomes = []
    for placement in placements:
        name = placement.name
        if name in failing and name in confirmed:
            raise PhasesError(f"{name} is named failing by {failing[name]} and has "
                              f"access points in {confirmed[name][1]}")
        if name not in failing and confirmed.get(name, (0,))[0] < 1:
            raise PhasesError(f"{name} is neither named failing nor given an access point "
                              f"by a run that completed")
        outcomes.append(Outcome(placement, offsets[name],
                                0 if name in failing else confirmed[name][0]))
    return outcomes

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_openroad(folder, setup_file_text, verilog):
    """One OpenROAD run in its own folder; the lines it printed and the log's path."""
    try:
        return openroad.run(SCRIPT, folder, {"phases_top.v": verilog, "setup.tcl": setup_file_text},
                            "GLEAN_PHASES_SETUP", OPENROAD)
    except openroad.OpenroadError as error:
        raise PhasesError(str(error)) from None


def check_pin(cell, pin, setup, run_dir, progress):
    """The outcomes of one pin's placements and the number of runs they took.

    A run that pin_access stops names the placements without access. They
    are left out of the next run, until a run completes and gives the
    access points of the rest.
    """
    placements, span = plan(cell, setup)
    folder = pathlib.Path(run_dir) / cell.name / pin
    if folder.exists():
        shutil.rmtree(folder)

    runs, offsets, remaining = [], {}, placements
    while remaining:
        start = time.monotonic()
        lines, source = run_openroad(folder / f"run{len(runs) + 1}",
                                     setup_text(cell, pin, setup, remaining, span),
                                     verilog_text(cell, pin, remaining))
        run = parse_run(lines, source, cell.name, pin, [item.name for item in remaining])
        _, seen = check_geometry(run, remaining, setup)
        offsets.update(seen)
        runs.append(run)
        if run.complete:
            summary = f"{len(remaining)} placements confirmed"
        else:
            summary = f"{len(run.failing)} of {len(remaining)} placements named without access"
        progress(f"phases: {cell.name} {pin} run {len(runs)}: {summary} "
                 f"({time.monotonic() - start:.1f} s)")
        if run.complete:
            break
        remaining = [item for item in remaining if item.name not in run.failing]
    return judge_pin(placements, runs, offsets), len(runs)


def check_all(cells, setup, run_dir, workers):
    """Outcomes by (cell, pin) and the number of runs, from a pool of workers."""
    lock = threading.Lock()

    def progress(line):
        with lock:
            print(line, flush=True)

    jobs = [(cell, pin) for cell in cells for pin in cell.pins]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(check_pin, job[0], job[1], setup, run_dir, progress)
                   for job in jobs}
        concurrent.futures.wait(futures.values())

    errors = [f"{cell.name} {pin}: {futures[cell, pin].exception()}" for cell, pin in jobs
              if isinstance(futures[cell, pin].exception(), PhasesError)]
    if errors:
        raise PhasesError("\n".join(errors))
    results = {(cell.name, pin): futures[cell, pin].result()[0] for cell, pin in jobs}
    return results, sum(future.result()[1] for future in futures.values())

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def missing(outcomes):
    return [f"{outcome.placement.orient} phase {outcome.placement.phase}"
            for outcome in outcomes if outcome.access == 0]


def summary(cell, pin, outcomes):
    passing = len(outcomes) - len(missing(outcomes))
    text = f"{cell} {pin}: {passing} of {len(outcomes)} placements with access"
    return text + (f"; missing {', '.join(missing(outcomes))}" if missing(outcomes) else "")


def listing(cell, pin, outcomes):
    lines = [f"{cell} {pin}"]
    for outcome in outcomes:
        plural = "" if outcome.access == 1 else "s"
        access = f"{outcome.access} access point{plural}" if outcome.access else "none"
        lines.append(f"  {outcome.placement.orient:<5} phase {outcome.placement.phase}  "
                     f"offset {outcome.offset:.2f} um  {access}")
    return lines + [summary(cell, pin, outcomes)]


def spoken(items):
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def report_text(cells, setup, results):
    rows = []
    for cell in cells:
        for pin in cell.pins:
            outcomes = results[cell.name, pin]
            passing = len(outcomes) - len(missing(outcomes))
            rows.append(f"| {cell.name} | {pin} | {passing} of {len(outcomes)} | "
                        f"{', '.join(missing(outcomes)) or 'none'} |")
    placements = setup.count * len(ORIENTATIONS)
    text = f"""\
## Phases

Every signal pin was given to OpenROAD `pin_access` in {placements} placements, which are \
the {setup.count} phases of the {TRACK_LAYER} tracks of {setup.tracks_file} (step \
{setup.step:g} um on a {setup.pitch:g} um pitch) in each of the orientations \
{spoken(ORIENTATIONS)}. A phase is counted in {setup.site} sites from the core origin of \
the platform's floorplan, modulo {setup.count}.
"""
    if rows:
        text += ("\nThe placements with access of each pin are given in the following table.\n\n"
                 "| Cell | Pin | Placements with access | Missing placements |\n"
                 "|---|---|---|---|\n" + "\n".join(rows) + "\n")
    idle = [cell.name for cell in cells if not cell.pins]
    if idle:
        text += f"\n{spoken(idle)} {'have' if len(idle) > 1 else 'has'} no signal pins, so " \
                f"{'they were' if len(idle) > 1 else 'it was'} not run.\n"
    return text

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glean.qa.phases",
                                     description="OpenROAD pin access of every signal pin "
                                                 "at every phase of the Metal2 grid")
    parser.add_argument("lef", nargs="+", help="one cell abstract (one MACRO) per LEF")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME"))
    parser.add_argument("--workers", type=int, default=spice.workers())
    parser.add_argument("--run-dir", default="build/qa/phases")
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    start = time.monotonic()
    try:
        if shutil.which(OPENROAD) is None:
            raise PhasesError("openroad is not on PATH")
        setup = read_setup(args.flow_home)
        cells = [read_cell(path) for path in args.lef]
        names = [cell.name for cell in cells]
        shared = sorted({name for name in names if names.count(name) > 1})
        if shared:
            raise PhasesError(f"more than one LEF holds {', '.join(shared)}")
        results, runs = check_all(cells, setup, args.run_dir, args.workers)
    except (PhasesError, flow_platform.PlatformError, TemplateError) as error:
        for line in str(error).splitlines():
            print(f"phases: {line}", file=sys.stderr)
        return 2

    failures = []
    for cell in cells:
        if not cell.pins:
            print(f"{cell.name}: no signal pins")
        for pin in cell.pins:
            print("\n".join(listing(cell.name, pin, results[cell.name, pin])))
            if missing(results[cell.name, pin]):
                failures.append(f"phases: {cell.name} {pin} has no access point at "
                                f"{', '.join(missing(results[cell.name, pin]))}")
    print(f"phases: {runs} runs on {args.workers} workers in {time.monotonic() - start:.1f} s")

    if args.report:
        pathlib.Path(args.report).write_text(report_text(cells, setup, results))
    for line in failures:
        print(line, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
