# ----------------------------------------------------------------------
# test_subgates.py    Adder sub-gates joined, padded and ordered
# ----------------------------------------------------------------------

import re

import pytest

from glean import subgates
from glean.cell import CellError, nm
from glean.place import Diff, Gate, RowCell

START = 330
CORE  = (450, 300)
OUT   = (1120, 740)


def unpadded(name):
    gates = subgates.subgates(name, CORE, OUT)
    return subgates.join(subgates.blocks(gates, [(sub, 0, False) for sub in gates]))


@pytest.mark.parametrize("name", ["glean_fa_1", "fa_design2"])
def test_pads_bring_every_contact_within_reach(template, name):
    slots = subgates.padded(unpadded(name), template, name, START)
    placement = RowCell(name, subgates.SITES, slots, START, [], template).placement
    pitch = nm(template["tracks"]["Metal2"]["pitch"])
    limit, jog, _ = subgates.limits(template)
    crossing = subgates.CROSSING.get(name, set())
    for contact in placement.contacts:
        nets = {c["net"] for c in placement.contacts if c["x"] == contact["x"]}
        left = contact["x"] % pitch
        if len(nets) == 2 and nets <= crossing:
            # a crossing column lies between two tracks, each within a jog
            assert pitch - jog <= left <= jog
        else:
            assert min(left, pitch - left) <= limit


def test_limits_by_hand(template):
    # 0.51 um contacted pitch less 0.08 (half a contact's Metal1), 0.18 (Metal1
    # spacing) and 0.105 (half a landing's short side) leaves 0.145 um; a jog
    # reaches half a landing's long side (0.145 um) and a Metal1 width (0.16 um)
    assert subgates.limits(template) == (145, 305, 365)


# ----------------------------------------------------------------------
# Joining and turning round
# ----------------------------------------------------------------------

def test_join_shares_a_diffusion_and_breaks_at_a_spacer():
    left = subgates.inverter("A", "Y", CORE)
    right = subgates.inverter("B", "Z", OUT)
    shared = subgates.join([subgates.flipped(left), right])
    broken = subgates.join([subgates.flipped(left), subgates.SPACER[0], right])

    # VDD | A | Y then Y's neighbour Z: no net is shared, so the diffusion breaks
    assert [(slot.p, slot.n) for slot in shared if isinstance(slot, Diff)] == \
        [("VDD", "VSS"), (("Y", "Z"), ("Y", "Z")), ("VDD", "VSS")]
    assert [(slot.w["p"], slot.w["n"]) for slot in shared if isinstance(slot, Gate)] == [CORE, OUT]
    assert [slot.pad for slot in broken if isinstance(slot, Diff)] == [0, 960, 0]


def test_order_with_an_unknown_sub_gate_or_device_order_fails():
    gates = subgates.subgates("glean_fa_1", CORE, OUT)
    with pytest.raises(CellError, match="no sub-gate core_x"):
        subgates.blocks(gates, [("core_x", 0, False)])
    with pytest.raises(CellError, match="no sub-gate f1_nor in device order 3"):
        subgates.blocks(gates, [("f1_nor", 2, False)])


def test_unknown_adder_fails():
    with pytest.raises(CellError, match="no sub-gates are known for nokit_fa"):
        subgates.subgates("nokit_fa", CORE, OUT)


# ----------------------------------------------------------------------
# Orders as text
# ----------------------------------------------------------------------

def test_order_text_reads_back():
    gates = subgates.subgates("glean_fa_1", CORE, OUT)
    order = [("spacer", 1, True), ("core_h", 0, False), ("f1_nor", 1, True)]
    text = subgates.order_text(gates, order)
    assert text == "spacer flipped (variant 2), core_h, f1_nor flipped (variant 2)"
    assert subgates.read_order(gates, text) == order


@pytest.mark.parametrize("text, message", [
    ("core_x",                   "names no sub-gate"),
    ("core_h turned",            "names no sub-gate"),
    ("core_h (variant 1)",       "must be given exactly when it has more than one"),
    ("f1_nor flipped",           "must be given exactly when it has more than one"),
    ("f1_nor (variant 3)",       "f1_nor has no variant 3"),
    ("f1_nor (variant 0)",       "f1_nor has no variant 0"),
    ("",                         "names no sub-gate"),
])
def test_garbled_order_text_fails(text, message):
    gates = subgates.subgates("glean_fa_1", CORE, OUT)
    with pytest.raises(CellError, match=re.escape(message)):
        subgates.read_order(gates, text)
