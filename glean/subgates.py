# ----------------------------------------------------------------------
# subgates.py    Sub-gates of the full adders, joined into device rows
# ----------------------------------------------------------------------

import re

from glean.cell import CellError, nm
from glean.place import Diff, Gate, RowCell
from glean.primitives import Rules
from glean.route.geometry import Grid

# a row wide enough for any order, on which the pads are found
SITES = 40

# an empty stretch of row over which a Metal2 bridge meets no branch, in two widths
SPACER = [{"spacer": width} for width in (960, 1440)]

# the carry mux's inputs, whose contacts cross in two of its columns
CROSSING = {"glean_fa_1": {"NOR", "NAND"}}


# ----------------------------------------------------------------------
# Sub-gates of the schematics
# ----------------------------------------------------------------------
# Each row is a list of diffusion nets and gate nets, alternating and
# starting with a diffusion. None marks a row with no device there, and
# w gives each gate's P and N width.

def inverter(gate, out, widths):
    return {"p": [out, gate, "VDD"], "n": [out, gate, "VSS"], "w": [widths]}


def block(p, n, widths):
    return {"p": p, "n": n, "w": [widths] * (len(p) // 2)}


def subgates(name, core, out=None):
    """The sub-gates of an adder's schematic, each in one or more device orders.

    core gives the P and N width of every device but the output inverters,
    which take out.
    """
    inverters = {
        "inv_bn":  [inverter("B", "BN", core)],
        "inv_hn":  [inverter("H", "HN", core)],
        "inv_cin": [inverter("CI", "CIN", core)],
    }
    if name == "glean_fa_1":
        return {
            **inverters,
            "out_s":   [inverter("SN", "S", out)],
            "out_co":  [inverter("CON", "CO", out)],
            "core_h":  [block(["B", "A", "H", "B", "A"], ["BN", "A", "H", "BN", "A"], core)],
            "core_s":  [block(["HN", "CI", "SN", "HN", "CI"], ["H", "CI", "SN", "H", "CI"], core)],
            "f1_nor":  [block(["BN", "A", "NOR", None, None], ["VSS", "A", "NOR", "B", "VSS"], core),
                        block(["NOR", "A", "BN", None, None], ["NOR", "A", "VSS", "B", "NOR"], core)],
            "f2_nand": [block(["VDD", "A", "NAND", "B", "VDD"], ["BN", "A", "NAND", None, None], core),
                        block(["NAND", "A", "VDD", "B", "NAND"], ["NAND", "A", "BN", None, None],
                              core)],
            "mux":     [block(["NOR", "CIN", "CON", "CI", "NAND"],
                              ["NAND", "CIN", "CON", "CI", "NOR"], core)],
            "spacer":  SPACER,
        }
    if name == "fa_design2":
        return {
            **inverters,
            "xor_h":   [block(["B", "A", "H", "B", "A"], ["BN", "A", "H", "BN", "A"], core)],
            "xor_s":   [block(["H", "CI", "S", "H", "CI"], ["HN", "CI", "S", "HN", "CI"], core)],
            "f1_and":  [block(["A", "BN", "AND", None, None], ["VSS", "BN", "AND", "H", "VSS"], core),
                        block(["AND", "BN", "A", None, None], ["AND", "BN", "VSS", "H", "AND"], core)],
            "f2_or":   [block(["VDD", "BN", "OR", "HN", "VDD"], ["A", "BN", "OR", None, None], core),
                        block(["OR", "BN", "VDD", "HN", "OR"], ["OR", "BN", "A", None, None], core)],
            "mux":     [block(["OR", "CIN", "CO"], ["AND", "CIN", "CO"], core)],
            "spacer":  SPACER,
        }
    raise CellError(f"no sub-gates are known for {name}")


def flipped(part):
    if "spacer" in part:
        return part
    return {"p": part["p"][::-1], "n": part["n"][::-1], "w": part["w"][::-1]}


def blocks(gates, order):
    """The sub-gates of an order of (name, device order, turned round) in row form."""
    found = []
    for sub, variant, flip in order:
        if sub not in gates or not 0 <= variant < len(gates[sub]):
            raise CellError(f"no sub-gate {sub} in device order {variant + 1}")
        found.append(flipped(gates[sub][variant]) if flip else gates[sub][variant])
    return found


# ----------------------------------------------------------------------
# Orders as text
# ----------------------------------------------------------------------
# An order is written left to right as "core_h, inv_bn flipped, f1_nor
# flipped (variant 1), ...": each sub-gate's name, "flipped" where it is
# turned round, and its device order where it has more than one.

ITEM = re.compile(r"(\w+)( flipped)?(?: \(variant (\d+)\))?")


def order_text(gates, order):
    return ", ".join(f"{sub}{' flipped' if flip else ''}"
                     + (f" (variant {variant + 1})" if len(gates[sub]) > 1 else "")
                     for sub, variant, flip in order)


def read_order(gates, text):
    """The (name, device order, turned round) items of an order's text."""
    order = []
    for item in text.split(","):
        match = ITEM.fullmatch(item.strip())
        if not match or match.group(1) not in gates:
            raise CellError(f"order item '{item.strip()}' names no sub-gate")
        sub, flip, variant = match.group(1), bool(match.group(2)), match.group(3)
        if (variant is None) != (len(gates[sub]) == 1):
            raise CellError(f"order item '{item.strip()}': {sub} has {len(gates[sub])} device "
                            f"orders, so its variant must be given exactly when it has more "
                            f"than one")
        index = 0 if variant is None else int(variant) - 1
        if not 0 <= index < len(gates[sub]):
            raise CellError(f"order item '{item.strip()}': {sub} has no variant {variant}")
        order.append((sub, index, flip))
    return order


def join(parts):
    """Slots of sub-gates placed left to right, sharing or breaking the diffusion between them.

    A spacer breaks the diffusion where it stands and widens that column
    by its width.
    """
    parts = list(parts)
    while parts and "spacer" in parts[0]:
        parts.pop(0)
    rows = {"p": list(parts[0]["p"]), "n": list(parts[0]["n"])}
    sizes = list(parts[0]["w"])
    pads = {}
    space = 0
    for part in parts[1:]:
        if "spacer" in part:
            space += part["spacer"]
            continue
        for row in ("p", "n"):
            left, right = rows[row][-1], part[row][0]
            if left is None or right is None or (left == right and not space):
                rows[row][-1] = left if right is None else right
            else:
                rows[row][-1] = (left, right)
            rows[row].extend(part[row][1:])
        if space:
            pads[len(rows["p"]) - len(part["p"])] = space
            space = 0
        sizes.extend(part["w"])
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
    rules = Rules(template)
    clear = rules.via1_metal1[1] // 2 + rules.M1_b + rules.M1_a // 2
    return rules.contacted_gap + rules.Gat_a - clear, Grid(rules, [], []).jog, clear


def padded(slots, template, name, start):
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
        placement = RowCell(name, SITES, build(), start, [], template).placement
        owner = problem(placement)
        if owner is None:
            return build()
        if owner < 0:
            raise CellError(f"{name}: the first contact lies out of place, and no pad moves it")
        pads[owner] += step
    raise CellError(f"{name}: no pads bring every contact within a branch's reach of a "
                    f"Metal2 track")


def slots(name, order, template, start, core, out=None):
    """The slots of an adder's sub-gates in an order, given as items or as text, joined
    and padded."""
    gates = subgates(name, core, out)
    if isinstance(order, str):
        order = read_order(gates, order)
    return padded(join(blocks(gates, order)), template, name, start)
