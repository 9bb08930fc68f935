# ----------------------------------------------------------------------
# fa_order.py    Searched sub-gate orders of the full adders
# ----------------------------------------------------------------------

import argparse
import multiprocessing
import os
import pathlib
import random
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glean import template as kit_template    # noqa: E402
from glean.cell import CellError, nm          # noqa: E402
from glean.place import Diff, Gate, RowCell    # noqa: E402
from glean.router import RouterError           # noqa: E402

COMMAND = "python3 probes/fa_order.py"

# ----------------------------------------------------------------------
# Search settings
# ----------------------------------------------------------------------

SEEDS     = (61, 62, 63, 64, 65, 66, 67, 68)
STARTS    = 4       # shuffled orders a seed improves on density alone
DENSITY   = 300     # moves of each on density alone
ROUTED    = 1       # of those, the best improved on the router's score
MOVES     = 60      # moves of it on the router's score
SITES     = 40
START     = 330
CUTS      = 6
TRIES     = 12
ORDERS    = 4       # bridge orders in the search; the cell's generator keeps the router's
SAMPLE    = 400
PINS      = ["A", "B", "CI", "S", "CO"]

# the carry mux's inputs, whose contacts cross in two of its columns
CROSSING  = {"glean_fa_1": {"NOR", "NAND"}}

CORE_P, CORE_N = 450, 300

# an empty stretch of row over which a Metal2 bridge meets no branch, in two widths
SPACER = [{"spacer": width} for width in (960, 1440)]
OUT_P, OUT_N   = 1120, 740

# ----------------------------------------------------------------------
# Sub-gates of the schematics
# ----------------------------------------------------------------------
# Each row is a list of diffusion nets and gate nets, alternating and
# starting with a diffusion. None marks a row with no device there.

def inverter(gate, out, wide=False):
    wp, wn = (OUT_P, OUT_N) if wide else (CORE_P, CORE_N)
    return {"p": [out, gate, "VDD"], "n": [out, gate, "VSS"], "w": [(wp, wn)]}


SUBGATES = {
    "glean_fa_1": {
        "inv_bn":  [inverter("B", "BN")],
        "inv_hn":  [inverter("H", "HN")],
        "inv_cin": [inverter("CI", "CIN")],
        "out_s":   [inverter("SN", "S", wide=True)],
        "out_co":  [inverter("CON", "CO", wide=True)],
        "core_h":  [{"p": ["B", "A", "H", "B", "A"], "n": ["BN", "A", "H", "BN", "A"]}],
        "core_s":  [{"p": ["HN", "CI", "SN", "HN", "CI"], "n": ["H", "CI", "SN", "H", "CI"]}],
        "f1_nor":  [{"p": ["BN", "A", "NOR", None, None], "n": ["VSS", "A", "NOR", "B", "VSS"]},
                    {"p": ["NOR", "A", "BN", None, None], "n": ["NOR", "A", "VSS", "B", "NOR"]}],
        "f2_nand": [{"p": ["VDD", "A", "NAND", "B", "VDD"], "n": ["BN", "A", "NAND", None, None]},
                    {"p": ["NAND", "A", "VDD", "B", "NAND"], "n": ["NAND", "A", "BN", None, None]}],
        "mux":     [{"p": ["NOR", "CIN", "CON", "CI", "NAND"],
                     "n": ["NAND", "CIN", "CON", "CI", "NOR"]}],
        "spacer":  SPACER,
    },
    "fa_design2": {
        "inv_bn":  [inverter("B", "BN")],
        "inv_hn":  [inverter("H", "HN")],
        "inv_cin": [inverter("CI", "CIN")],
        "xor_h":   [{"p": ["B", "A", "H", "B", "A"], "n": ["BN", "A", "H", "BN", "A"]}],
        "xor_s":   [{"p": ["H", "CI", "S", "H", "CI"], "n": ["HN", "CI", "S", "HN", "CI"]}],
        "f1_and":  [{"p": ["A", "BN", "AND", None, None], "n": ["VSS", "BN", "AND", "H", "VSS"]},
                    {"p": ["AND", "BN", "A", None, None], "n": ["AND", "BN", "VSS", "H", "AND"]}],
        "f2_or":   [{"p": ["VDD", "BN", "OR", "HN", "VDD"], "n": ["A", "BN", "OR", None, None]},
                    {"p": ["OR", "BN", "VDD", "HN", "OR"], "n": ["OR", "BN", "A", None, None]}],
        "mux":     [{"p": ["OR", "CIN", "CO"], "n": ["AND", "CIN", "CO"]}],
        "spacer":  SPACER,
    },
}


def widths(block):
    return block.get("w", [(CORE_P, CORE_N)] * (len(block["p"]) // 2))


def flipped(block):
    if "spacer" in block:
        return block
    return {"p": block["p"][::-1], "n": block["n"][::-1], "w": widths(block)[::-1]}


def join(blocks):
    """Slots of blocks placed left to right, sharing or breaking the diffusion between them.

    A spacer block breaks the diffusion where it stands and widens that
    column by its width.
    """
    blocks = list(blocks)
    while blocks and "spacer" in blocks[0]:
        blocks.pop(0)
    rows = {"p": list(blocks[0]["p"]), "n": list(blocks[0]["n"])}
    sizes = list(widths(blocks[0]))
    pads = {}
    space = 0
    for block in blocks[1:]:
        if "spacer" in block:
            space += block["spacer"]
            continue
        for row in ("p", "n"):
            left, right = rows[row][-1], block[row][0]
            if left is None or right is None or (left == right and not space):
                rows[row][-1] = left if right is None else right
            else:
                rows[row][-1] = (left, right)
            rows[row].extend(block[row][1:])
        if space:
            pads[len(rows["p"]) - len(block["p"])] = space
            space = 0
        sizes.extend(widths(block))
    slots = []
    for index, (p, n) in enumerate(zip(rows["p"], rows["n"])):
        if index % 2 == 0:
            slots.append(Diff(p, n, pad=pads.get(index, 0)))
        else:
            wp, wn = sizes[index // 2]
            slots.append(Gate(p, n, wp if p else None, wn if n else None))
    return slots


# ----------------------------------------------------------------------
# Pads that bring every contact within a branch's reach of a Metal2 track
# ----------------------------------------------------------------------

def limits(template):
    """How far a contact may lie from a Metal2 track for a branch beside a neighbour
    contact at the contacted pitch, how far a jog reaches, and the room a landing
    needs before a neighbour contact (half its short side, the Metal1 spacing and
    half a contact's Metal1)."""
    router = RowCell("limits", 2, [Diff()], 0, [], template).layout()[0]
    rules = router.rules
    clear = rules.via1_metal1[1] // 2 + rules.M1_b + rules.M1_a // 2
    return rules.contacted_gap + rules.Gat_a - clear, router.jog, clear


def padded(slots, template, name):
    """The slots with diffusions widened until every contact lies within a branch's
    reach of a Metal2 track, and each column where the carry mux's two inputs cross
    can branch both ways.

    The contacts are taken left to right. A contact is moved by the pad of
    its own diffusion where that pad moves it, and otherwise, as for the
    left contact of a break, by the pad of the diffusion before it. A
    crossing column lies between two tracks, so that its top contact can
    branch to one and its bottom contact to the other, with its neighbours
    far enough for both jogs.
    """
    pitch = nm(template["tracks"]["Metal2"]["pitch"])
    offset = nm(template["tracks"]["Metal2"]["offset"])
    limit, jog, clear = limits(template)
    step = 10
    pads = [slot.pad if isinstance(slot, Diff) else 0 for slot in slots]

    def build():
        return [Diff(slot.p, slot.n, pad=pads[index]) if isinstance(slot, Diff) else slot
                for index, slot in enumerate(slots)]

    def shift(placement, contact):
        """How a contact moves with its own diffusion's pad: not, half or whole."""
        x, index, row = contact[:3]
        kind = placement.kind(index, row)
        if kind == "break":
            first = min(c["x"] for c in placement.contacts if c["index"] == index)
            return 1 if x > first else 0
        return {"mid": 0.5, "right": 1, "left": 0}[kind]

    def spread(placement, a, b):
        """A diffusion whose pad moves contact b farther from contact a on its left."""
        between = [index for index in range(a[1] + 1, b[1]) if isinstance(slots[index], Diff)]
        if between:
            return between[0]
        if shift(placement, a) < 1:
            return a[1]
        return b[1]

    def problem(placement):
        """The first contact out of place, with the slot whose pad moves it."""
        contacts = sorted((c["x"], c["index"], c["row"], c["net"]) for c in placement.contacts)
        for contact in contacts:
            x, index, row, net = contact
            nets = {c[3] for c in contacts if c[0] == x}
            left = (x - offset) % pitch
            owner = index if shift(placement, contact) > 0 else index - 2
            if len(nets) == 2 and nets <= CROSSING.get(name, set()):
                before = [c for c in contacts if c[0] < x]
                after = [c for c in contacts if c[0] > x]
                if not pitch - jog <= left <= jog:
                    return owner
                if before and x - before[-1][0] < left + clear:
                    return spread(placement, before[-1], contact)
                if after and after[0][0] - x < pitch - left + clear:
                    return spread(placement, contact, after[0])
                continue
            if min(left, pitch - left) > limit:
                return owner
        return None

    for _ in range(len(slots) * pitch // step):
        placement = RowCell(name, SITES, build(), START, [], template).placement
        owner = problem(placement)
        if owner is None:
            return build()
        if owner < 0:
            raise CellError(f"{name}: the first contact lies out of place, and no pad moves it")
        pads[owner] += step
    raise CellError(f"{name}: no pads bring every contact within a branch's reach of a "
                    f"Metal2 track")


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def placed(name, order, template, sites=SITES):
    """The cell of one order: its sub-gates joined, padded and placed."""
    gates = SUBGATES[name]
    blocks = [gates[sub][variant] for sub, variant, _ in order]
    blocks = [flipped(block) if flip else block for block, (_, _, flip) in zip(blocks, order)]
    return RowCell(name, sites, padded(join(blocks), template, name), START, PINS, template,
                   bridges=CUTS, sample=SAMPLE)


def score(name, order, template):
    """Router stage reached, the fewest connections left undrawn, channel overflow,
    then the placement's width.

    The stages are: 0 routed, 1 assigned but some connections not drawn, 2 no
    track assignment after the cuts, 3 a cycle or other error before assignment.
    """
    cell = placed(name, order, template)
    width = cell.placement.right
    router, terminals, _ = cell.layout()
    router.tries = TRIES
    router.BRIDGE_ORDERS = ORDERS
    router.tolerant = True
    try:
        router.route(terminals)
        routed = True
    except RouterError:
        routed = False
    if router.prepared is None:
        return (3, 99, 99, 99, width), cell
    overflow = router.overflow(router.prepared[0])
    if routed:
        return (0, 0, *overflow, width), cell
    if router.fewest is None:
        return (2, 99, *overflow, width), cell
    return (1, router.fewest, *overflow, width), cell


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
    return ", ".join(f"{sub}{' flipped' if flip else ''}"
                     + (f" (variant {variant + 1})" if len(SUBGATES[name][sub]) > 1 else "")
                     for sub, variant, flip in order)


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
             f"{CUTS} Metal2 cuts, {TRIES} track assignments and {ORDERS} bridge orders.", "",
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
