# ----------------------------------------------------------------------
# block.py    Checks and report of the routed block
# ----------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import re
import shutil
import sys
import tomllib

from glean import flow
from glean import openroad
from glean import platform as flow_platform

FACTS_SCRIPT = pathlib.Path(__file__).with_name("block_facts.py")
PLATFORM     = "ihp-sg13g2"
STRIPE_LAYER = "TopMetal1"
MIN_UTIL     = 0.65
MIN_CORE     = 53.6     # um, the specification's width for two TopMetal stripes
FIXED        = ("FIRM", "LOCKED", "COVER")

# databases of the flow that the report reads, by stage
STAGES = {"floorplan": "2_1_floorplan.odb",
          "placement": "3_1_place_gp_skip_io.odb",
          "routing":   "5_2_route.odb",
          "final":     "6_final.odb"}

STRIPE_LINE = re.compile(r"add_pdn_stripe\s+(.*)")
OPTION      = re.compile(r"-(\w+)\s+(\{[^}]*\}|\S+)")
ITERATION   = re.compile(r"detailedroute__route__drc_errors__iter:(\d+)")
STARTED     = re.compile(r"DRT-0195\] Start (\d+)(?:st|nd|rd|th) ([a-z ]+) iteration\.")
VIOLATIONS  = re.compile(r"DRT-0199\]\s+Number of violations = (\d+)\.")


class BlockError(Exception):
    """A block run that is missing, cannot be read or misses a requirement."""


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def run_folders(work, nickname):
    """The flow's results and logs folders of one block run, which must exist."""
    work = pathlib.Path(work)
    results = work / "results" / PLATFORM / nickname / "base"
    logs = work / "logs" / PLATFORM / nickname / "base"
    for folder in (results, logs):
        if not folder.is_dir():
            raise BlockError(f"{folder} does not exist, so the block has not been run")
    return results, logs


def flow_record(work):
    """The flow's time, cores, start date and commit, as glean/flow.py recorded them."""
    path = pathlib.Path(work) / flow.RECORD
    record = read_json(path, "the flow's run record")
    values = [record.get(key) for key in ("seconds", "cores")]
    if not all(isinstance(value, int) and not isinstance(value, bool) and value >= 0
               for value in values) or values[1] < 1:
        raise BlockError(f"{path}: needs a whole number of seconds and of cores, not {record}")
    for key in ("date", "commit"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise BlockError(f"{path}: needs the run's {key}, not {record}")
    return record


def read_json(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise BlockError(f"{path}: cannot read {what} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: {what} is not JSON ({error.msg}, line {error.lineno})") \
            from None
    if not isinstance(data, dict):
        raise BlockError(f"{path}: {what} is not a JSON object")
    return data


def database_facts(database, folder):
    """Instances, areas, stripes and wire length of one database, read by OpenROAD."""
    database = pathlib.Path(database).resolve()
    if not database.is_file():
        raise BlockError(f"{database} does not exist")
    folder = pathlib.Path(folder).resolve()
    out = folder / "facts.json"
    try:
        openroad.run_python(FACTS_SCRIPT, [str(database), str(out)], folder)
    except openroad.OpenroadError as error:
        raise BlockError(str(error)) from None
    return checked_facts(read_json(out, "the database's facts"), out)


def checked_facts(facts, source):
    """facts, refused where a field that the checks read is missing or malformed."""
    for key in ("die", "core"):
        value = facts.get(key)
        if not (isinstance(value, list) and len(value) == 4
                and all(isinstance(number, (int, float)) for number in value)
                and value[2] > value[0] and value[3] > value[1]):
            raise BlockError(f"{source}: '{key}' is not a box")
    if not isinstance(facts.get("wire_um"), (int, float)) or facts["wire_um"] < 0:
        raise BlockError(f"{source}: 'wire_um' is not a length")
    for field in ("instances", "stripes"):
        if not isinstance(facts.get(field), list):
            raise BlockError(f"{source}: '{field}' is not a list")
    if not isinstance(facts.get("tracks"), dict) or not facts["tracks"]:
        raise BlockError(f"{source}: 'tracks' holds no track grid")
    for inst in facts["instances"]:
        if not (isinstance(inst, dict) and {"name", "master", "type", "box", "status", "dont_touch"}
                <= inst.keys()):
            raise BlockError(f"{source}: an instance lacks a name, master, type, box, status or "
                             f"dont_touch: {inst}")
    for stripe in facts["stripes"]:
        if not (isinstance(stripe, dict) and {"net", "box"} <= stripe.keys()):
            raise BlockError(f"{source}: a stripe lacks its net or box: {stripe}")
    return facts


def metrics(logs, step):
    return read_json(pathlib.Path(logs) / f"{step}.json", f"the flow's {step} metrics")


def metric(data, key, source):
    value = data.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BlockError(f"{source}: no number for {key}")
    return value


def router_iterations(data, source):
    """The detailed router's violations after each iteration it ran, as (iteration, count)
    pairs, and its final count and wire length.

    The router skips iteration numbers between its stages, so the numbers
    need not follow on, but iteration 0 must be there.
    """
    counts = {}
    for key, value in data.items():
        match = ITERATION.fullmatch(key)
        if match:
            counts[int(match.group(1))] = int(metric(data, key, source))
    if not counts:
        raise BlockError(f"{source}: no detailed routing iteration is reported")
    if 0 not in counts:
        raise BlockError(f"{source}: the iterations reported are {sorted(counts)}, "
                         f"without iteration 0")
    pairs = sorted(counts.items())
    final = metric(data, "detailedroute__route__drc_errors", source)
    if final != pairs[-1][1]:
        raise BlockError(f"{source}: the final count {final} differs from the last "
                         f"iteration's {pairs[-1][1]}")
    wire = metric(data, "detailedroute__route__wirelength", source)
    return [list(pair) for pair in pairs], int(final), wire


def iteration_kinds(text, source):
    """Each iteration's kind (optimization, guides tiles, stubborn tiles) and count from the
    detailed router's log."""
    kinds = {}
    pending = None
    for line in text.splitlines():
        start = STARTED.search(line)
        if start:
            if pending is not None:
                raise BlockError(f"{source}: iteration {pending[0]} reports no violations")
            pending = (int(start.group(1)), start.group(2))
            continue
        count = VIOLATIONS.search(line)
        if count and pending is not None:
            kinds[pending[0]] = (pending[1], int(count.group(1)))
            pending = None
    if pending is not None:
        raise BlockError(f"{source}: iteration {pending[0]} reports no violations")
    if not kinds:
        raise BlockError(f"{source}: no detailed routing iteration is logged")
    return kinds


def checked_iterations(iterations, kinds, source):
    """iterations with each one's kind, refused where the log and the metrics differ."""
    logged = [[number, count] for number, (_, count) in sorted(kinds.items())]
    if logged != iterations:
        raise BlockError(f"{source}: the log gives the iterations {logged}, the metrics "
                         f"{iterations}")
    return [[number, kinds[number][0], count] for number, count in iterations]


def clock_period(path):
    """The clock period in ns from the flow's clock_period.txt, which holds it in ps."""
    try:
        text = pathlib.Path(path).read_text().strip()
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from None
    try:
        period = float(text)
    except ValueError:
        raise BlockError(f"{path}: '{text}' is not a period in ps") from None
    if not math.isfinite(period) or period <= 0:
        raise BlockError(f"{path}: '{text}' is not a period in ps")
    return period / 1000


def stripe_reach(flow_home):
    """How far from the core's edge the second TopMetal1 stripe of the platform's grid ends.

    The grid centres the first stripe at the offset and pairs the other net
    half a pitch further, so the second ends half a width past that.
    """
    path = flow_platform.config_files(flow_home, ("PDN_TCL",))["PDN_TCL"]
    for line, text in enumerate(flow_platform.read_text(path).splitlines(), 1):
        match = STRIPE_LINE.search(text)
        if not match:
            continue
        options = {key: value.strip("{}") for key, value in OPTION.findall(match.group(1))}
        if options.get("layer") != STRIPE_LAYER:
            continue
        try:
            width, pitch, offset = (float(options[key]) for key in ("width", "pitch", "offset"))
        except (KeyError, ValueError):
            raise BlockError(f"{path}:{line}: the {STRIPE_LAYER} stripe needs a numeric "
                             f"-width, -pitch and -offset") from None
        return {"width": width, "pitch": pitch, "offset": offset,
                "reach": round(offset + pitch / 2 + width / 2, 4), "source": str(path)}
    raise BlockError(f"{path}: no add_pdn_stripe on {STRIPE_LAYER}")


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def placed_cells(facts):
    """Instances that occupy the core, the fill and decap cells left out."""
    return [inst for inst in facts["instances"] if inst["type"] != "CORE_SPACER"]


def utilisation(facts):
    cells = sum(area(inst["box"]) for inst in placed_cells(facts))
    return cells / area(facts["core"])


def census(facts, prefix="glean_"):
    counts = {}
    for inst in facts["instances"]:
        if inst["master"].startswith(prefix):
            counts[inst["master"]] = counts.get(inst["master"], 0) + 1
    return dict(sorted(counts.items()))


def core_stripes(facts):
    """The vertical stripes that lie inside the core, which leaves out the ring."""
    core = facts["core"]
    return sorted((stripe for stripe in facts["stripes"]
                   if stripe["box"][0] >= core[0] and stripe["box"][2] <= core[2]),
                  key=lambda stripe: stripe["box"][0])


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def under_stripes(facts, master):
    """Instances of master whose span crosses a stripe in the core, with the stripe's net."""
    found = []
    for inst in facts["instances"]:
        if inst["master"] != master:
            continue
        for stripe in core_stripes(facts):
            if inst["box"][0] < stripe["box"][2] and stripe["box"][0] < inst["box"][2]:
                found.append((inst["name"], stripe["net"]))
    return sorted(found, key=lambda item: natural(item[0]))


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def fixed_under_stripe(facts):
    """Fixed glean_fa_1 instances that hold a core stripe's whole width, so that the grid's
    via stacks land on their rails."""
    found = []
    for inst in facts["instances"]:
        if inst["master"] != "glean_fa_1" or inst["status"] not in FIXED:
            continue
        for stripe in core_stripes(facts):
            if inst["box"][0] <= stripe["box"][0] and stripe["box"][2] <= inst["box"][2]:
                found.append(inst["name"])
    return sorted(found, key=natural)


def check_block(facts, cells, logic, need=MIN_CORE):
    """Every miss of the block's requirements, as sentences; an empty list passes.

    facts maps each stage to its database's facts, cells are the drawn row
    cells and logic those of them that the netlist instantiates.
    """
    misses = []
    for cell in logic:
        if cell not in census(facts["placement"]):
            misses.append(f"{cell} is not in the first placement ({STAGES['placement']})")
    for cell in cells:
        if cell not in census(facts["final"]):
            misses.append(f"{cell} is not in the final database ({STAGES['final']})")
    loose = [inst["name"] for inst in facts["final"]["instances"]
             if inst["master"] in logic and not inst["dont_touch"]]
    if loose:
        misses.append(f"{len(loose)} GLEAN instances are not dont_touch, first "
                      f"{sorted(loose)[0]}")
    width = facts["final"]["core"][2] - facts["final"]["core"][0]
    if width <= need:
        misses.append(f"the core is {width:.2f} um wide, not wider than the {need:.2f} um "
                      f"that two TopMetal stripes need")
    nets = {stripe["net"] for stripe in core_stripes(facts["final"])}
    if not {"VDD", "VSS"} <= nets:
        misses.append(f"the core holds {STRIPE_LAYER} stripes of {sorted(nets) or 'no net'}, "
                      f"not of both VDD and VSS")
    if not fixed_under_stripe(facts["final"]):
        misses.append(f"no glean_fa_1 is fixed under the whole width of a {STRIPE_LAYER} "
                      f"stripe")
    floorplan = utilisation(facts["floorplan"])
    if floorplan < MIN_UTIL:
        misses.append(f"the utilisation at floorplan is {100 * floorplan:.1f} %, under "
                      f"{100 * MIN_UTIL:.0f} %")
    return misses


def check_router(final_violations):
    if final_violations:
        return [f"the detailed router ends with {final_violations} violations"]
    return []


# ----------------------------------------------------------------------
# One run's summary
# ----------------------------------------------------------------------

def summarise(work, nickname, scratch, flow_home, record, command):
    """Figures of one block run, from its databases and the flow's metrics."""
    results, logs = run_folders(work, nickname)
    facts = {}
    for stage, name in STAGES.items():
        folder = pathlib.Path(scratch) / stage
        facts[stage] = database_facts(results / name, folder)
    route_source = logs / "5_2_route.json"
    route_metrics = metrics(logs, "5_2_route")
    iterations, final, wire = router_iterations(route_metrics, route_source)
    log_source = logs / "5_2_route.log"
    try:
        log_text = log_source.read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"{log_source}: cannot read ({error.strerror})") from None
    iterations = checked_iterations(iterations, iteration_kinds(log_text, log_source),
                                    log_source)
    floorplan_metrics = metrics(logs, "2_1_floorplan")
    finish_metrics = metrics(logs, "6_report")
    stripes = stripe_reach(flow_home)
    clock = clock_period(results / "clock_period.txt")
    return {"run": {"command": command, "commit": record["commit"], "date": record["date"],
                    "cores": record["cores"], "flow_seconds": record["seconds"]},
            "die": facts["final"]["die"], "core": facts["final"]["core"],
            "rows": facts["final"]["rows"],
            "cells_area_um2": round(sum(area(inst["box"])
                                        for inst in placed_cells(facts["routing"])), 3),
            "utilisation_floorplan": round(utilisation(facts["floorplan"]), 4),
            "utilisation_routing": round(utilisation(facts["routing"]), 4),
            "flow_utilisation_floorplan": metric(
                floorplan_metrics, "floorplan__design__instance__utilization",
                logs / "2_1_floorplan.json"),
            "flow_utilisation_final": metric(
                finish_metrics, "finish__design__instance__utilization", logs / "6_report.json"),
            "clock_ns": clock,
            "antenna_nets": int(metric(route_metrics, "detailedroute__antenna__violating__nets",
                                       route_source)),
            "antenna_pins": int(metric(route_metrics, "detailedroute__antenna__violating__pins",
                                       route_source)),
            "setup_slack_ns": metric(finish_metrics, "finish__timing__setup__ws",
                                     logs / "6_report.json"),
            "hold_slack_ns": metric(finish_metrics, "finish__timing__hold__ws",
                                    logs / "6_report.json"),
            "wire_um": wire, "database_wire_um": facts["final"]["wire_um"],
            "iterations": iterations, "final_violations": final,
            "stripes": [{"net": stripe["net"], "x": [stripe["box"][0], stripe["box"][2]]}
                        for stripe in core_stripes(facts["final"])],
            "stripe_reach_um": stripes["reach"],
            "under_stripe": [name for name, _ in under_stripes(facts["final"], "glean_fa_1")],
            "fixed": fixed_under_stripe(facts["final"]),
            "placement": census(facts["placement"]), "final": census(facts["final"]),
            "masters": census(facts["routing"], prefix=""),
            "dont_touch": sum(1 for inst in facts["final"]["instances"] if inst["dont_touch"]),
            "facts": facts}


# ----------------------------------------------------------------------
# Kit comparison summary (TOML)
# ----------------------------------------------------------------------

SUMMARY_KEYS = ("cells_area_um2", "utilisation_floorplan", "utilisation_routing", "wire_um",
                "final_violations")


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def summary_toml(summary):
    lines = ["# Generated by glean/block.py (make block-kit); do not edit.", "",
             "[run]"]
    for key, value in summary["run"].items():
        lines.append(f"{key} = {toml_value(value)}")
    lines += ["", "[block]"]
    for key in ("die", "core", "rows") + SUMMARY_KEYS + ("iterations",):
        lines.append(f"{key} = {toml_value(summary[key])}")
    lines += ["", "[masters]"]
    for name, count in summary["masters"].items():
        lines.append(f"{name} = {count}")
    return "\n".join(lines) + "\n"


def read_summary(path):
    """A kit run's summary as written by summary_toml; every field is required."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: not TOML ({error})") from None
    for table, keys in (("run", ("command", "commit", "date", "cores", "flow_seconds")),
                        ("block", ("die", "core", "rows") + SUMMARY_KEYS + ("iterations",))):
        missing = [key for key in keys if key not in data.get(table, {})]
        if missing:
            raise BlockError(f"{path}: [{table}] lacks {', '.join(missing)}")
    if not isinstance(data.get("masters"), dict) or not data["masters"]:
        raise BlockError(f"{path}: [masters] is missing or empty")
    return data


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def size(box):
    return f"{box[2] - box[0]:.2f} by {box[3] - box[1]:.2f} um"


def percent(value):
    return f"{100 * value:.1f} %"


def run_line(run):
    return (f"`{run['command']}` at commit {run['commit']} on {run['cores']} cores, "
            f"{run['date']}, the flow taking {run['flow_seconds']} s")


def report_text(summary, kit=None):
    run = summary["run"]
    lines = ["<!-- Generated by glean/block.py (make block); do not edit. -->", "",
             "# The routed block", "",
             "## 1 Run", "",
             f"The figures below come from the run {run_line(run)}. The block "
             "(block/glean_block.v) is a 16-bit ripple adder of glean_fa_1, an XOR tree of "
             "glean_xor2_1 over its sum bits, glean_tiehl on the constant inputs and "
             "sg13g2_dfrbp_1 on every data port, placed and routed by the OpenROAD flow "
             "scripts on the ihp-sg13g2 platform's files as shipped. glean_fill_1 and "
             "glean_decap_4 are the flow's fill cells.", "",
             "## 2 GLEAN cells", "",
             "The instances of each GLEAN cell in the first placement "
             f"({STAGES['placement']}) and in the final database ({STAGES['final']}) are given "
             "in the following table.", "",
             "| cell | first placement | final |", "|---|---|---|"]
    for cell in sorted(set(summary["final"]) | set(summary["placement"])):
        lines.append(f"| {cell} | {summary['placement'].get(cell, 0)} | "
                     f"{summary['final'].get(cell, 0)} |")
    lines += ["", "The fill and decap cells are placed after routing, so they appear in the final "
              f"database alone. {summary['dont_touch']} instances of the final database are "
              "dont_touch.",
              "", "## 3 Floorplan and power grid", "",
              "The floorplan figures are given in the following table. Utilisation is the "
              "area of the placed cells, fill and decap cells left out, over the core area. "
              "The flow's own figure is given beside it.", "",
              "| figure | value |", "|---|---|",
              f"| die | {size(summary['die'])} |",
              f"| core | {size(summary['core'])}, {summary['rows']} rows |",
              f"| area of the placed cells at routing | {summary['cells_area_um2']:.1f} um2 |",
              f"| utilisation at floorplan | {percent(summary['utilisation_floorplan'])} "
              f"(flow: {percent(summary['flow_utilisation_floorplan'])}) |",
              f"| utilisation at routing | {percent(summary['utilisation_routing'])} "
              f"(flow, final: {percent(summary['flow_utilisation_final'])}) |",
              f"| least core width, for two TopMetal stripes | {MIN_CORE:.2f} um |",
              f"| far edge of the second {STRIPE_LAYER} stripe from the core's edge, from the "
              f"platform's pdn.tcl | {summary['stripe_reach_um']:.2f} um |", ""]
    stripes = ", ".join(f"{stripe['net']} from {stripe['x'][0]:.2f} to {stripe['x'][1]:.2f} um"
                        for stripe in summary["stripes"])
    fixed = ", ".join(summary["fixed"]) or "none"
    lines += [f"The core holds the {STRIPE_LAYER} stripes {stripes}. The glean_fa_1 "
              f"instances that a stripe crosses are "
              f"{', '.join(summary['under_stripe']) or 'none'}. Of these, the one fixed "
              f"under a stripe's whole width before global placement (by "
              f"block/under_stripe.tcl) is {fixed}, and the placer put every other.",
              "", "## 4 Routing", "",
              "The detailed router's violations after each iteration are given in the "
              "following table.", "",
              "| iteration | kind | violations |", "|---|---|---|"]
    for number, kind, count in summary["iterations"]:
        lines.append(f"| {number} | {kind} | {count} |")
    lines += ["", f"The detailed router ends with {summary['final_violations']} violations "
              f"and {summary['wire_um']:.0f} um of wire ({summary['database_wire_um']:.0f} um "
              "summed over the final database's wires). The flow's own timing of the final "
              "database, at the typical corner alone, gives a worst setup slack of "
              f"{summary['setup_slack_ns']:.3f} ns and a worst hold slack of "
              f"{summary['hold_slack_ns']:.3f} ns against the {summary['clock_ns']:g} ns clock "
              "of block/constraint.sdc. The flow's antenna check after detailed routing "
              f"finds {summary['antenna_nets']} nets and {summary['antenna_pins']} pins in "
              "violation.", ""]
    if kit is not None:
        lines += comparison_lines(summary, kit)
    return "\n".join(lines)


def counts(iterations):
    return ", ".join(str(item[-1]) for item in iterations)


def comparison_lines(summary, kit):
    block, run = kit["block"], kit["run"]
    rows = [("die", size(summary["die"]), size(block["die"])),
            ("core", size(summary["core"]), size(block["core"])),
            ("area of the placed cells at routing", f"{summary['cells_area_um2']:.1f} um2",
             f"{block['cells_area_um2']:.1f} um2"),
            ("utilisation at floorplan", percent(summary["utilisation_floorplan"]),
             percent(block["utilisation_floorplan"])),
            ("utilisation at routing", percent(summary["utilisation_routing"]),
             percent(block["utilisation_routing"])),
            ("wire length", f"{summary['wire_um']:.0f} um", f"{block['wire_um']:.0f} um"),
            ("detailed routing iterations run", str(len(summary["iterations"])),
             str(len(block["iterations"]))),
            ("last iteration", str(summary["iterations"][-1][0]),
             str(block["iterations"][-1][0])),
            ("violations after each iteration", counts(summary["iterations"]),
             counts(block["iterations"]))]
    lines = ["## 5 Against the kit's cells", "",
             "The same block with each glean_fa_1 replaced by two sg13g2_xor2_1, "
             "sg13g2_and2_1 and sg13g2_a21o_1 and each glean_xor2_1 by sg13g2_xor2_1 "
             f"(block/kit_block.v) was run once, by {run_line(run)}. Its figures stand "
             "beside GLEAN's in the following table.", "",
             "| figure | GLEAN | kit cells |", "|---|---|---|"]
    lines += [f"| {name} | {ours} | {theirs} |" for name, ours, theirs in rows]
    return lines + [""]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="check and report a routed block run")
    parser.add_argument("action", choices=("report", "summary"))
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME")
    parser.add_argument("--nickname", required=True, help="the flow's DESIGN_NICKNAME")
    parser.add_argument("--flow-home", required=True)
    parser.add_argument("--command", required=True, help="the make target that ran")
    parser.add_argument("--cells", nargs="*", default=[], help="every drawn row cell")
    parser.add_argument("--fill", nargs="*", default=[],
                        help="drawn cells that the flow places as fill, after routing")
    parser.add_argument("--kit", help="the kit run's summary, for the comparison")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.action == "report" and not [cell for cell in args.cells if cell not in args.fill]:
        parser.error("report needs --cells with at least one cell that is not --fill")

    scratch = pathlib.Path(args.work) / "facts"
    shutil.rmtree(scratch, ignore_errors=True)
    try:
        summary = summarise(args.work, args.nickname, scratch, args.flow_home,
                            flow_record(args.work), args.command)
        misses = check_router(summary["final_violations"])
        if args.action == "report":
            logic = [cell for cell in args.cells if cell not in args.fill]
            misses += check_block(summary["facts"], args.cells, logic)
            kit = read_summary(args.kit) if args.kit else None
            text = report_text(summary, kit)
        else:
            text = summary_toml(summary)
    except (BlockError, flow_platform.PlatformError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1

    pathlib.Path(args.out).write_text(text)
    cells = ", ".join(f"{count} {cell}" for cell, count in summary["final"].items())
    for line in (f"block: {cells} in the final database",
                 f"block: utilisation {percent(summary['utilisation_floorplan'])} at floorplan, "
                 f"{percent(summary['utilisation_routing'])} at routing; "
                 f"{summary['wire_um']:.0f} um of wire; violations by iteration "
                 f"{counts(summary['iterations'])}",
                 f"block: {args.out} written"):
        print(line)
    for miss in misses:
        print(f"block: MISS {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
