# ----------------------------------------------------------------------
# test_fa_order.py    Diffusion pads of the adder order search
# ----------------------------------------------------------------------

import importlib

import pytest

from glean.cell import nm


@pytest.fixture
def search(common):
    return importlib.import_module("fa_order")


def offsets(search, template, slots, name):
    pitch = nm(template["tracks"]["Metal2"]["pitch"])
    cell = search.RowCell(name, search.SITES, slots, search.START, [], template)
    return cell.placement, pitch


@pytest.mark.parametrize("name", ["glean_fa_1", "fa_design2"])
def test_pads_bring_every_contact_within_reach(search, template, name):
    order = [(sub, 0, False) for sub in search.SUBGATES[name]]
    slots = search.padded(search.join([search.SUBGATES[name][sub][0] for sub, _, _ in order]),
                          template, name)
    placement, pitch = offsets(search, template, slots, name)
    limit, jog, _ = search.limits(template)
    crossing = search.CROSSING.get(name, set())
    for contact in placement.contacts:
        nets = {c["net"] for c in placement.contacts if c["x"] == contact["x"]}
        left = contact["x"] % pitch
        if len(nets) == 2 and nets <= crossing:
            # a crossing column lies between two tracks, each within a jog
            assert pitch - jog <= left <= jog
        else:
            assert min(left, pitch - left) <= limit


def test_limits_by_hand(search, template):
    # 0.51 um contacted pitch less 0.08 (half a contact's Metal1), 0.18 (Metal1
    # spacing) and 0.105 (half a landing's short side) leaves 0.145 um; a jog
    # reaches half a landing's long side (0.145 um) and a Metal1 width (0.16 um)
    assert search.limits(template) == (145, 305, 365)
