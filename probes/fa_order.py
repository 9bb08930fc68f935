# ----------------------------------------------------------------------
# fa_order.py    Searched sub-gate orders of the full adders
# ----------------------------------------------------------------------

import argparse
import dataclasses
import functools
import multiprocessing
import os
import pathlib
import random
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glean import subgates                    # noqa: E402
from glean import template as kit_template    # noqa: E402
from glean.describe import beside             # noqa: E402
from glean.generate import load               # noqa: E402
from glean.place import Diff, RowCell         # noqa: E402
from glean.route.cuts import overflow         # noqa: E402
from glean.route.nets import RouteFailure, RouterError  # noqa: E402

COMMAND = "python3 probes/fa_order.py"

# ----------------------------------------------------------------------
# Search settings
# ----------------------------------------------------------------------

SEEDS     = (61, 62, 63, 64, 65, 66, 67, 68)
STARTS    = 4       # shuffled orders a seed improves on density alone
DENSITY   = 300     # moves of each on density alone
ROUTED    = 1       # of those, the best improved on the router's score
MOVES     = 60      # moves of it on the router's score
TRIES     = 12
ORDERS    = 4       # bridge orders in the search; the cell's generator keeps the router's

# each adder's generator, whose widths, start, pins and cuts the search takes
GENERATORS = {"glean_fa_1": ROOT / "cells" / "glean_fa_1.py",
              "fa_design2": ROOT / "tests" / "cases" / "fa_design2.py"}


@functools.cache
def generator(name):
    return load(str(GENERATORS[name]))


@functools.cache
def pins(name):
    return beside(str(GENERATORS[name])).signals()


def vocabulary(name):
    module = generator(name)
    return subgates.subgates(name, module.CORE, getattr(module, "OUT", None))


SUBGATES = {name: vocabulary(name) for name in GENERATORS}


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def placed(name, order, template, tolerant=False):
    """The cell of one order: its sub-gates joined, padded and placed on a wide row.

    A tolerant cell is routed with the search's fewer tries and bridge
    orders, and counts the connections it cannot draw.
    """
    module = generator(name)
    settings = module.SETTINGS
    if tolerant:
        settings = dataclasses.replace(settings, tries=TRIES, bridge_orders=ORDERS,
                                       tolerant=True)
    slots = subgates.slots(name, order, template, module.START, module.CORE,
                           getattr(module, "OUT", None))
    return RowCell(name, subgates.SITES, slots, module.START, pins(name), template, settings)


def score(name, order, template):
    """Router stage reached, the fewest connections left undrawn, channel overflow,
    then the placement's width.

    The stages are: 0 routed, 1 assigned but some connections not drawn, 2 no
    track assignment after the cuts, 3 a cycle or other error before assignment.
    """
    cell = placed(name, order, template, tolerant=True)
    width = cell.placement.right
    router, terminals, _ = cell.layout()
    try:
        prepared = router.prepare(terminals)
    except RouterError:
        return (3, 99, 99, 99, width), cell
    excess = overflow(router.channel, prepared.nets)
    try:
        router.route(terminals, prepared)
    except RouteFailure as failure:
        if failure.fewest is None:
            return (2, 99, *excess, width), cell
        return (1, failure.fewest, *excess, width), cell
    except RouterError:
        return (2, 99, *excess, width), cell
    return (0, 0, *excess, width), cell


def neighbour(name, order, generator):
    order = list(order)
    move = generator.randrange(3)
    if move == 0:
        i, j = generator.sample(range(len(order)), 2)
        order[i], order[j] = order[j], order[i]
    elif move == 1:
        i = generator.randrange(len(order))
        sub, variant, flip = order[i]
        order[i] = (sub, variant, not flip)
    else:
        i = generator.randrange(len(order))
        sub, variant, flip = order[i]
        order[i] = (sub, (variant + 1) % len(SUBGATES[name][sub]), flip)
    return order


def density(name, order, template):
    """Most trunks over the free tracks at any terminal column, their sum over the
    columns, then the placement's width: a score that routes nothing."""
    cell = placed(name, order, template)
    excess = [len(crossing) - capacity for _, crossing, capacity in cell.density()]
    return (max(excess), sum(value for value in excess if value > 0), cell.placement.right)


def climb(name, order, value, measure, moves, generator, stop=None):
    """Hill climbing: keep a neighbour that does not worsen the score. Returns the
    order, its score and the count of neighbours measured."""
    tried = 0
    for _ in range(moves):
        if stop is not None and stop(value):
            break
        candidate = neighbour(name, order, generator)
        found = measure(candidate)
        tried += 1
        if found <= value:
            order, value = candidate, found
    return order, value, tried


def search(name, seed, template):
    """Shuffled orders improved on density alone, then the best few improved on
    the router's score; a routed order ends a climb."""
    generator = random.Random(seed)
    dense = []
    for start in range(STARTS):
        order = [(sub, generator.randrange(len(variants)), generator.random() < 0.5)
                 for sub, variants in SUBGATES[name].items()]
        generator.shuffle(order)
        order, value, _ = climb(name, order, density(name, order, template),
                                lambda o: density(name, o, template), DENSITY, generator)
        dense.append((value, start, order))
        print(f"fa_order: {name} seed {seed} start {start + 1}/{STARTS}: density {value}",
              flush=True)
    best = None
    evaluated = 0
    def measure(candidate):
        return score(name, candidate, template)[0]

    for value, start, order in sorted(dense)[:ROUTED]:
        order, current, tried = climb(name, order, measure(order), measure, MOVES, generator,
                                      stop=lambda v: v[0] == 0)
        evaluated += 1 + tried
        if best is None or current < best[0]:
            best = (current, order)
        print(f"fa_order: {name} seed {seed} from start {start + 1}: score {current}, "
              f"best {best[0]}: {describe(name, best[1])}", flush=True)
    return best, evaluated


def describe(name, order):
    return subgates.order_text(SUBGATES[name], order)


def slots_text(slots):
    """The slots as the generator's SLOTS list."""
    lines = []
    for slot in slots:
        if isinstance(slot, Diff):
            pad = f", pad={slot.pad}" if slot.pad else ""
            lines.append(f"    Diff({slot.p!r}, {slot.n!r}{pad}),")
        else:
            wp = "None" if slot.w["p"] is None else slot.w["p"]
            wn = "None" if slot.w["n"] is None else slot.w["n"]
            lines.append(f"    Gate({slot.p!r}, {slot.n!r}, {wp}, {wn}),")
    return "\n".join(lines)


def report(name, results, seconds, template):
    """The probe report of one cell's search, written over the last one."""
    value, seed, order, _ = min(results)
    cell = placed(name, order, template)
    stages = {0: "routed", 1: "assigned, with connections left undrawn",
              2: "no track assignment", 3: "stopped before assignment"}
    lines = [f"<!-- generated by probes/fa_order.py, which rewrites this file on every run -->", "",
             f"# Probe of the {name} sub-gate orders", "",
             "## 1 Question", "",
             f"Which order of {name}'s sub-gates does the channel router wire? The probe places "
             f"each order with the project's own placement, widens diffusions so that every "
             f"contact lies within a branch's reach of a Metal2 track, and routes it with up to "
             f"{generator(name).SETTINGS.cuts} Metal2 cuts, {TRIES} track assignments and "
             f"{ORDERS} bridge orders.", "",
             "## 2 Search", "",
             f"From each seed, {STARTS} shuffled orders are each improved by {DENSITY} moves "
             f"(swap two sub-gates, turn one round, or change its device order) on density "
             f"alone, keeping a move that does not worsen it: the most trunks over the free "
             f"Metal1 tracks at any terminal column, then their sum, then the width. The "
             f"best of these on density, {ROUTED} from each seed, then take up to {MOVES} "
             f"more moves on the router's score, "
             f"which is the router's stage, then the fewest connections left undrawn, then the "
             f"overflow of trunks over free tracks, then the width. A climb stops at its first "
             f"routed order.", "",
             f"The following table gives each seed's best order, with the orders that the "
             f"router scored; each seed also scored {STARTS * (DENSITY + 1)} on density.", "",
             "| seed | stage | undrawn | devices end (um) | orders routed | order |",
             "|---|---|---|---|---|---|"]
    for value_, seed_, order_, evaluated in sorted(results, key=lambda r: r[1]):
        undrawn = "" if value_[1] == 99 else str(value_[1])
        lines.append(f"| {seed_} | {value_[0]} ({stages[value_[0]]}) | {undrawn} | "
                     f"{value_[-1] / 1000:.3f} | {evaluated} | {describe(name, order_)} |")
    lines += ["", "## 3 Result", "",
              f"The best order is {describe(name, order)} (seed {seed}), at stage {value[0]} "
              f"({stages[value[0]]}), with its devices ending at "
              f"{cell.placement.right / 1000:.3f} um. Its slots, as a generator lists them:", "",
              "```", slots_text(cell.placement.slots), "```", "",
              "## 4 Run", "",
              f"The figures were made by `{COMMAND} {name}` with the seeds in the table, in "
              f"{seconds:.0f} s. It simulates nothing."]
    path = ROOT / "reports" / f"probe_fa_order_{name}.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv):
    parser = argparse.ArgumentParser(description="Search sub-gate orders of a full adder.")
    parser.add_argument("cell", choices=sorted(SUBGATES))
    parser.add_argument("--seed", type=int, action="append", help="seeds to run (default all)")
    parser.add_argument("--report", action="store_true", help="write the probe report")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="worker processes, one seed each (default: every core)")
    args = parser.parse_args(argv[1:])
    template = kit_template.load()
    started = time.monotonic()

    # one worker a seed; each seed's search is the same whatever the worker count
    seeds = args.seed or list(SEEDS)
    with multiprocessing.Pool(min(args.jobs, len(seeds))) as pool:
        found = pool.starmap(search, [(args.cell, seed, template) for seed in seeds])
    results = []
    for seed, ((value, order), evaluated) in zip(seeds, found):
        results.append((value, seed, order, evaluated))
        print(f"fa_order: {args.cell} seed {seed}: stage {value[0]}, undrawn {value[1]}, "
              f"{evaluated} orders, {describe(args.cell, order)}", flush=True)
    value, seed, order, evaluated = min(results)
    cell = placed(args.cell, order, template)
    seconds = time.monotonic() - started
    print(f"fa_order: best {describe(args.cell, order)} (seed {seed}), stage {value[0]}, "
          f"devices end at {cell.placement.right / 1000:.3f} um, {seconds:.0f} s")
    print(slots_text(cell.placement.slots))
    if args.report:
        print(f"fa_order: wrote {report(args.cell, results, seconds, template)}")
    return 0 if value[0] == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
