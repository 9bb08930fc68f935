# ----------------------------------------------------------------------
# fa_order.py    Least channel density over glean_fa_1 sub-gate orders
# ----------------------------------------------------------------------

import pathlib
import random
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glean import template as kit_template    # noqa: E402
from glean.place import Diff, Gate, RowCell    # noqa: E402

REPORT  = ROOT / "reports" / "probe_fa_order.md"
COMMAND = "python3 probes/fa_order.py"

# ----------------------------------------------------------------------
# Search settings
# ----------------------------------------------------------------------

SEED      = 1
STARTS    = 40
MOVES     = 300
SITES     = 28
START     = 330
PINS      = ["A", "B", "CI", "S", "CO"]

CORE_P, CORE_N = 450, 300
OUT_P, OUT_N   = 1120, 740

# ----------------------------------------------------------------------
# Sub-gates of cells/glean_fa_1.spice
# ----------------------------------------------------------------------
# Each row is a list of diffusion nets and gate nets, alternating and
# starting with a diffusion. None marks a row with no device there.

def inverter(gate, out, wide=False):
    wp, wn = (OUT_P, OUT_N) if wide else (CORE_P, CORE_N)
    return {"p": [out, gate, "VDD"], "n": [out, gate, "VSS"], "w": [(wp, wn)]}


SUBGATES = {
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
    "mux":     [{"p": ["NOR", "CIN", "CON", "CI", "NAND"], "n": ["NAND", "CIN", "CON", "CI", "NOR"]}],
}


def widths(block):
    return block.get("w", [(CORE_P, CORE_N)] * (len(block["p"]) // 2))


def flipped(block):
    return {"p": block["p"][::-1], "n": block["n"][::-1], "w": widths(block)[::-1]}


def join(blocks):
    """Slots of blocks placed left to right, sharing or breaking the diffusion between them."""
    rows = {"p": list(blocks[0]["p"]), "n": list(blocks[0]["n"])}
    sizes = list(widths(blocks[0]))
    for block in blocks[1:]:
        for row in ("p", "n"):
            left, right = rows[row][-1], block[row][0]
            if left is None or right is None or left == right:
                rows[row][-1] = left if right is None else right
            else:
                rows[row][-1] = (left, right)
            rows[row].extend(block[row][1:])
        sizes.extend(widths(block))
    slots = []
    for index, (p, n) in enumerate(zip(rows["p"], rows["n"])):
        if index % 2 == 0:
            slots.append(Diff(p, n))
        else:
            wp, wn = sizes[index // 2]
            slots.append(Gate(p, n, wp if p else None, wn if n else None))
    return slots


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def score(order, template):
    """Largest and summed trunks over the free tracks, then the width of the placement."""
    blocks = [SUBGATES[name][variant] for name, variant, _ in order]
    blocks = [flipped(block) if flip else block for block, (_, _, flip) in zip(blocks, order)]
    cell = RowCell("glean_fa_1", SITES, join(blocks), START, PINS, template)
    table = cell.density()
    over = [len(crossing) - capacity for _, crossing, capacity in table]
    return (max(over), sum(value for value in over if value > 0), cell.placement.right), cell


def neighbour(order, generator):
    order = list(order)
    move = generator.randrange(3)
    if move == 0:
        i, j = generator.sample(range(len(order)), 2)
        order[i], order[j] = order[j], order[i]
    elif move == 1:
        i = generator.randrange(len(order))
        name, variant, flip = order[i]
        order[i] = (name, variant, not flip)
    else:
        i = generator.randrange(len(order))
        name, variant, flip = order[i]
        order[i] = (name, (variant + 1) % len(SUBGATES[name]), flip)
    return order


def search(template):
    generator = random.Random(SEED)
    best = None
    evaluated = 0
    for _ in range(STARTS):
        order = [(name, generator.randrange(len(SUBGATES[name])), generator.random() < 0.5)
                 for name in SUBGATES]
        generator.shuffle(order)
        current, _ = score(order, template)
        evaluated += 1
        for _ in range(MOVES):
            candidate = neighbour(order, generator)
            value, _ = score(candidate, template)
            evaluated += 1
            if value <= current:
                order, current = candidate, value
        if best is None or current < best[0]:
            best = (current, order)
    return best, evaluated


def describe(order):
    return ", ".join(f"{name}{' flipped' if flip else ''}"
                     + (f" (variant {variant + 1})" if len(SUBGATES[name]) > 1 else "")
                     for name, variant, flip in order)


def main():
    template = kit_template.load()
    (value, order), evaluated = search(template)
    worst, total, right = value
    _, cell = score(order, template)
    lines = ["<!-- generated by probes/fa_order.py, which rewrites this file on every run -->", "",
             "# Probe of the glean_fa_1 sub-gate orders", "",
             "## 1 Question", "",
             "The first design review found a least channel density of four to five trunks for "
             "the adder's sub-gates in any order. This probe searches the orders of the sub-gates "
             "of glean_fa_1's schematic with the project's own placement and density table, and "
             "reports the least overflow it finds.", "",
             "## 2 Search", "",
             f"The ten sub-gates (three inverters, two output inverters, two 4T cores, F1, F2 and "
             f"the carry mux) are placed left to right in an order, each either way round and, "
             f"for F1 and F2, in one of two device orders. Neighbouring sub-gates share a diffusion "
             f"where their end nets agree. The search starts from {STARTS} shuffled orders "
             f"(seed {SEED}) and makes {MOVES} moves from each (swap two sub-gates, turn one "
             f"round, or change its device order), keeping a move that does not worsen the "
             f"score. The score is the largest overflow of trunks over free tracks at any column, "
             f"then the summed overflow, then the placement's width. {evaluated} orders were "
             f"scored.", "",
             "## 3 Result", "",
             f"The best order found is {describe(order)}. Its largest overflow is {worst} "
             f"trunks, its summed overflow {total}, and its devices end at "
             f"{right / 1000:.3f} um.", "",
             "The density of that order is given in the following table.", "",
             "| x (um) | trunks | free tracks | nets |", "|---|---|---|---|"]
    for x, crossing, capacity in cell.density():
        lines.append(f"| {x / 1000:.3f} | {len(crossing)} | {capacity} | {' '.join(crossing)} |")
    lines += ["", "## 4 Run", "",
              f"The figures were made by the command `{COMMAND}`. It simulates nothing, and "
              f"a search from other seeds or with more moves was not run."]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"fa_order: largest overflow {worst}, summed {total}, {evaluated} orders scored")
    print(f"fa_order: {describe(order)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
