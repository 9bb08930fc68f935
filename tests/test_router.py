# ----------------------------------------------------------------------
# test_router.py    Channel router against track rules T1 to T8
# ----------------------------------------------------------------------

import copy
import os
import re

import pytest

from glean.cell import nm
from glean.generate import load
from glean.place import Diff, RowCell
from glean.primitives import Rect
from glean.route import metal2, router as router_module
from glean.route.assign import assignments
from glean.route.branches import branch, lane_row, via_row
from glean.route.channel import Channel, cycle
from glean.route.check import check_route
from glean.route.cuts import stacked
from glean.route.draw import draw
from glean.route.geometry import Index, clash, connected, distance, union_area
from glean.route.nets import (Conflict, Drawing, Route, RouterError, Settings, Terminal, Trunk,
                              base, group, joint)
from glean.route.pins import check_pin_spans, free_span, widen
from glean.route.router import Router

CELLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")

# synthetic channel, in nanometres
SITES          = 12
GRID           = 5
CONTACT_HALF   = 80
TOP_CONTACT    = (3230, 3490)
BOTTOM_CONTACT = (290, 550)

# known misses
BETWEEN_COLUMNS = pytest.mark.xfail(strict=True, reason="density is counted at terminal columns "
                                    "only, not where an obstacle lies between them")


def top(net, x):
    low, high = TOP_CONTACT
    return Terminal(net, x, "top", Rect("Metal1", x - CONTACT_HALF, low, x + CONTACT_HALF, high))


def bottom(net, x):
    low, high = BOTTOM_CONTACT
    return Terminal(net, x, "bottom", Rect("Metal1", x - CONTACT_HALF, low, x + CONTACT_HALF, high))


def router(rules, rows, columns, terminals, *others, pins=()):
    """A router over the given tracks of the synthetic cell, with contact Metal1 and other
    shapes as obstacles."""
    obstacles = [(terminal.net, terminal.metal) for terminal in terminals] + list(others)
    return Router(rules, rows, columns, obstacles, pins, width=SITES * 480)


def tracks(route):
    return {trunk.net: trunk.track for trunk in route.trunks}


def cap(rules, x, y):
    """The Metal2 of a Via1 at an access point, long along the vertical Metal2 track."""
    long, short = rules.via1_metal2
    return Rect("Metal2", x - short // 2, y - long // 2, x + short // 2, y + long // 2)


# ----------------------------------------------------------------------
# Channels built for the module
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def channel(template):
    """Metal1 rows and Metal2 columns of an empty twelve-site row cell."""
    return RowCell("router_channel", SITES, [Diff()], 0, [], template).channel()


@pytest.fixture(scope="module")
def xor2(template):
    return load(os.path.join(CELLS, "glean_xor2_1.py")).draw(template)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("make", [
    lambda: Terminal("A", 480, "side", Rect("Metal1", 400, 3230, 560, 3490)),
    lambda: Terminal("A", 480, "top"),
    lambda: Terminal("A", 480, "gate"),
    lambda: Terminal("A", 480, "piece", Rect("Metal1", 400, 3230, 560, 3490)),
    lambda: Terminal("A", 480, "gate", pad_range=(840, 2940), gate_part="half"),
], ids=["garbled_kind", "contact_without_metal1", "gate_without_pad_range",
        "piece_without_side", "garbled_gate_part"])
def test_garbled_terminal_is_refused(make):
    with pytest.raises(RouterError):
        make()


@pytest.mark.parametrize("knobs, passes", [
    ({"tries": 1, "cuts": 0, "sample": 1, "bridge_orders": 1, "steps": 1}, True),
    ({"tries": 0}, False),
    ({"cuts": -1}, False),
    ({"sample": 0}, False),
    ({"bridge_orders": 0}, False),
    ({"steps": 0}, False),
    ({"tries": True}, False),
    ({"tries": 1.5}, False),
], ids=["least", "no_tries", "negative_cuts", "no_sample", "no_bridge_order", "no_steps",
        "flag_for_a_count", "fraction"])
def test_router_settings_below_their_least_are_refused(knobs, passes):
    if passes:
        assert Settings(**knobs).tries == 1
        return
    with pytest.raises(RouterError, match="router setting"):
        Settings(**knobs)


def test_pin_without_terminal_fails(rules, channel):
    rows, columns = channel
    terminals = [top("A", 480), top("A", 1440)]
    with pytest.raises(RouterError, match="pin Q has no access point"):
        router(rules, rows, columns, terminals, pins=["Q"]).route(terminals)


# ----------------------------------------------------------------------
# T1  trunks on the template's Metal1 tracks
# ----------------------------------------------------------------------

def test_t1_channel_of_the_kit_template(template, channel):
    rows, _ = channel
    pitch = nm(template["tracks"]["Metal1"]["pitch"])
    offset = nm(template["tracks"]["Metal1"]["offset"])
    assert rows == [840, 1260, 1680, 2100, 2520, 2940]
    assert all((y - offset) % pitch == 0 for y in rows)


@pytest.mark.parametrize("rail, closer, kept", [
    ("vdd_y", 0,    True),
    pytest.param("vdd_y", GRID, False),
    ("vss_y", 0,    True),
    pytest.param("vss_y", GRID, False),
])
def test_t1_track_next_to_a_rail(template, rules, channel, rail, closer, kept):
    rows, _ = channel
    trunk = rules.via1_metal1[1] // 2
    rail_half = nm(template["rails"]["width"]) // 2

    # rail at M1.b from the outer trunk
    if rail == "vdd_y":
        track = rows[-1]
        centre = track + trunk + rules.M1_b + rail_half - closer
    else:
        track = rows[0]
        centre = track - trunk - rules.M1_b - rail_half + closer
    moved = copy.deepcopy(template)
    moved["rails"][rail] = centre / 1000

    found, _ = RowCell("router_rail", SITES, [Diff()], 0, [], moved).channel()
    assert (track in found) == kept


def test_t1_xor2_trunks_on_tracks(xor2):
    rows, _ = xor2.channel()
    assert xor2.route.trunks
    assert all(trunk.track in rows for trunk in xor2.route.trunks)


# ----------------------------------------------------------------------
# T2  branches on the template's Metal2 tracks
# ----------------------------------------------------------------------

# a foreign Metal1 bar between the trunk and the contacts forces a branch
BAR = ("Z", Rect("Metal1", 400, 1600, 1200, 1760))


@pytest.mark.parametrize("x, nearest", [(680, 480), (760, 960)])
def test_t2_branch_takes_nearest_metal2_track(rules, channel, x, nearest):
    rows, columns = channel
    terminals = [top("N", x), top("N", 2880)]
    route = router(rules, rows[:2], columns, terminals, BAR).route(terminals)

    assert [(net, x_track) for net, x_track, _ in route.branches] == [("N", nearest)]
    wires = [rect for net, rect in route.layer("Metal2") if rect.height > rules.via1_metal2[0]]
    assert [(rect.x0 + rect.x1) // 2 for rect in wires] == [nearest]
    assert nearest in columns


@pytest.mark.parametrize("farther, routes", [(0, True), (GRID, False)])
def test_t2_jog_limit(rules, channel, farther, routes):
    rows, columns = channel
    jog = rules.via1_metal1[0] // 2 + rules.M1_a
    x = 480 + jog + farther

    # foreign Metal2 on the 0.96 um track
    blocker = ("Y", Rect("Metal2", 860, 1000, 1060, 3600))
    terminals = [top("N", x), top("N", 2880)]
    channel_router = router(rules, rows[:2], columns, terminals, BAR, blocker)
    if routes:
        route = channel_router.route(terminals)
        assert [x_track for _, x_track, _ in route.branches] == [480]
    else:
        with pytest.raises(RouterError, match="no Metal2 track within"):
            channel_router.route(terminals)


def test_t2_xor2_branches_on_tracks(xor2):
    _, columns = xor2.channel()
    assert xor2.route.branches
    assert all(x in columns for _, x, _ in xor2.route.branches)


# ----------------------------------------------------------------------
# T3  line-end spacing on a shared track
# ----------------------------------------------------------------------

@pytest.mark.parametrize("closer, shared", [
    pytest.param(0, True),
    (GRID, False),
])
def test_t3_line_end_spacing(rules, channel, closer, shared):
    rows, columns = channel

    # a trunk end at a contact is planned a stub's half width past the column
    apart = rules.M1_b + rules.M1_a - closer
    terminals = [top("A", 480), top("A", 980), top("B", 980 + apart), top("B", 1980 + apart)]
    channel_router = router(rules, rows, columns, terminals)
    if shared:
        found = tracks(channel_router.route(terminals))
        assert found["A"] == found["B"]
        return

    # closer, the stubs are too near for one track and, with no branch, for two
    with pytest.raises(RouterError, match="constraint cycle (A > B|B > A)"):
        channel_router.route(terminals)


# ----------------------------------------------------------------------
# T4  top terminals above bottom terminals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first", ["T", "B"])
def test_t4_pair_on_one_column(rules, channel, first):
    rows, columns = channel
    if first == "B":
        terminals = [bottom("B", 480), bottom("B", 1480), top("T", 1480), top("T", 2980)]
    else:
        terminals = [top("T", 480), top("T", 1480), bottom("B", 1480), bottom("B", 2980)]
    found = tracks(router(rules, rows, columns, terminals).route(terminals))
    assert found["T"] > found["B"]


@pytest.mark.parametrize("farther, constrained", [(-GRID, True), (0, False)])
def test_t4_pair_distance(rules, channel, farther, constrained):
    rows, columns = channel

    # a contact pair closer than M1.b and a trunk's width constrains its nets
    close = rules.M1_b + rules.via1_metal1[1]
    x = 1480 + close + farther
    terminals = [bottom("B", 480), bottom("B", 1480), top("T", x), top("T", 2980)]
    channel_router = router(rules, rows, columns, terminals)
    edges = channel_router.channel.constraints(group(terminals))
    found = tracks(channel_router.route(terminals))

    # unconstrained, the left-edge order puts the leftmost net B on top
    assert [edge[:2] for edge in edges] == ([("T", "B")] if constrained else [])
    assert (found["T"] > found["B"]) == constrained


@pytest.mark.parametrize("split, other", [("A", "B"), ("B", "A")])
def test_t4_cycle_broken_by_dogleg(rules, channel, split, other):
    rows, columns = channel

    # split is above other at 0.48 um and below it at 2.48 um
    terminals = [top(split, 480), bottom(other, 480), top(split, 1440),
                 top(other, 2480), bottom(split, 2480)]
    channel_router = router(rules, rows, columns, terminals)
    loop = cycle(channel_router.channel.constraints(group(terminals)))
    found = tracks(channel_router.route(terminals))

    assert sorted(loop) == ["A", "B"]
    assert sorted(found) == sorted([f"{split}~0", f"{split}~1", other])
    assert found[f"{split}~0"] > found[other] > found[f"{split}~1"]


# ----------------------------------------------------------------------
# T5  Via1 spacing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("closer, passes", [
    (0,    True),
    (GRID, False),
    pytest.param("touching", False),
])
def test_t5_via1_spacing(rules, channel, along, closer, passes):
    rows, columns = channel
    cut = rules.via1_cut
    gap = 0 if closer == "touching" else rules.V1_b - closer
    step = cut + gap
    dx, dy = (step, 0) if along == "x" else (0, step)
    route = Route()
    route.add("A", Rect("Via1", 480, 1260, 480 + cut, 1260 + cut))
    route.add("A", Rect("Via1", 480 + dx, 1260 + dy, 480 + dx + cut, 1260 + dy + cut))

    channel = Channel(rules, rows, columns)
    if passes:
        check_route(channel, route)
    else:
        with pytest.raises(RouterError, match="Via1 spacing"):
            check_route(channel, route)


# ----------------------------------------------------------------------
# T6  Metal1 least area
# ----------------------------------------------------------------------

def test_t6_branch_jog_grown_to_least_area(rules, channel):
    rows, columns = channel

    # contact and landing alone fall short
    terminals = [top("N", 960), top("N", 2880)]
    route = router(rules, rows[:2], columns, terminals, BAR).route(terminals)
    metal = terminals[0].metal
    long, short = rules.via1_metal1
    middle = (metal.y0 + metal.y1) // 2
    landing = Rect("Metal1", 960 - long // 2, middle - short // 2,
                   960 + long // 2, middle + short // 2)

    own = [rect for net, rect in route.layer("Metal1") if net == "N"] + [metal]
    (piece,) = [shapes for shapes in connected(own) if metal in shapes]
    assert union_area([metal, landing]) < rules.area("M1_d")
    assert union_area(piece) >= rules.area("M1_d")


@pytest.mark.parametrize("shape", ["bar", "ell"])
@pytest.mark.parametrize("short, passes", [(0, True), (GRID, False)])
def test_t6_least_area_check(rules, channel, shape, short, passes):
    rows, columns = channel

    # 0.2 by 0.45 um, or two overlapping bars whose union is 0.09 um2
    if shape == "bar":
        rects = [Rect("Metal1", 0, 0, 200, 450 - short)]
    else:
        rects = [Rect("Metal1", 0, 0, 200, 300), Rect("Metal1", 0, 0, 500 - short, 100)]
    route = Route()
    for rect in rects:
        route.add("A", rect)

    channel = Channel(rules, rows, columns)
    if passes:
        check_route(channel, route)
    else:
        with pytest.raises(RouterError, match="below the least area"):
            check_route(channel, route)


# ----------------------------------------------------------------------
# Access points clear of cell Metal2
# ----------------------------------------------------------------------

@pytest.mark.parametrize("side, closer, access", [
    ("left",  0,    480),
    ("left",  GRID, 960),
    ("below", 0,    480),
    ("below", GRID, 960),
    ("right", 0,    480),
    ("right", GRID, 1440),
])
def test_t7_metal2_beside_access_point(rules, channel, side, closer, access):
    rows, columns = channel
    space = rules.Mn_b - closer
    width = rules.Mn_a

    # foreign Metal2 beside the 0.48 um cap
    # On the right it also covers the 0.96 um cap, so the trunk runs on to 1.44 um.
    near = cap(rules, 480, rows[-1])
    if side == "left":
        blocker = Rect("Metal2", near.x0 - space - width, 0, near.x0 - space, 3780)
    elif side == "below":
        blocker = Rect("Metal2", near.x0, 0, near.x1, near.y0 - space)
    else:
        blocker = Rect("Metal2", near.x1 + space, 0, near.x1 + space + width, 3780)
    terminals = [top("P", 480), top("P", 960)]
    channel_router = router(rules, rows, columns, terminals, ("Y", blocker), pins=["P"])

    assert channel_router.route(terminals).access["P"] == (access, rows[-1])


# ----------------------------------------------------------------------
# T7  a Metal2-free span over every pin
# ----------------------------------------------------------------------

def test_t7_span_from_platform_grid_pad_and_spacing(template, rules):
    half_step = round(template["platform"]["Metal2"]["pitch"] * 1000) // 2
    pad = round(min(template["via1"]["metal2"]) * 1000)
    spacing = round(template["rules"]["Mn_b"] * 1000)

    # 0.21 + 0.20 + 2 x 0.21 um with today's platform and rule values
    assert rules.pin_span == half_step + pad + 2 * spacing == 830


def span_channel(rules, rows, columns, gap, trunk=(240, 5520)):
    """Pin P on the middle track under two foreign Metal2 wires gap apart."""
    y = rows[len(rows) // 2]
    left = 1500
    route = Route()
    route.add("P", Rect("Metal1", trunk[0], y - 105, trunk[1], y + 105))
    route.access["P"] = ((trunk[0] + trunk[1]) // 2, y)
    obstacles = [("Y", Rect("Metal2", left - 200, 0, left, 3780)),
                 ("Z", Rect("Metal2", left + gap, 0, left + gap + 200, 3780))]
    return Channel(rules, rows, columns, obstacles, ["P"], width=SITES * 480), route


@pytest.mark.parametrize("short", [0, GRID])
def test_t7_span_on_the_limit_and_just_under(rules, channel, short):
    rows, columns = channel

    # the pin runs far past both wires, so the gap between them is its widest span
    span = rules.pin_span - short
    trunk = (1300, 1500 + span + 200)
    checked, route = span_channel(rules, rows, columns, span, trunk)

    assert free_span(checked, [r for _, r in route.shapes],
                     [r for _, r in checked.obstacles])[0] == span
    if short:
        with pytest.raises(RouterError, match="0.825 um .* rule T7"):
            check_pin_spans(checked, route)
    else:
        check_pin_spans(checked, route)


def test_t7_metal2_beyond_the_pad_band_leaves_the_span_whole(rules, channel):
    rows, columns = channel
    checked, route = span_channel(rules, rows, columns, 400, (1300, 1900))
    y = route.access["P"][1]

    # foreign Metal2 ends exactly a Via1 pad's half-height and a Metal2 spacing below the track
    reach = rules.via1_metal2[0] // 2 + rules.Mn_b
    checked.obstacles = [("Y", Rect("Metal2", 1400, 0, 1600, y - reach))]

    assert free_span(checked, [r for _, r in route.shapes], [r for _, r in checked.obstacles])[0] \
        == 600
    checked.obstacles = [("Y", Rect("Metal2", 1400, 0, 1600, y - reach + GRID))]
    assert free_span(checked, [r for _, r in route.shapes], [r for _, r in checked.obstacles])[0] \
        == 300


def test_t7_widen_runs_the_pin_to_exactly_the_span(rules, channel):
    rows, columns = channel

    # a short pin between the wires, with the cell's free track on either side
    checked, route = span_channel(rules, rows, columns, 400, (1600, 1800))
    rect = widen(checked, route, "P")

    assert rect is not None
    assert free_span(checked, [r for _, r in route.shapes], [r for _, r in checked.obstacles])[0] \
        == rules.pin_span
    check_pin_spans(checked, route)


def test_t7_widen_stops_at_another_net(rules, channel):
    rows, columns = channel
    checked, route = span_channel(rules, rows, columns, 400, (1600, 1800))
    y = route.access["P"][1]

    # another net's Metal1 on the track on both sides, a Metal1 spacing from the pin
    space = rules.M1_b
    checked.obstacles += [("Q", Rect("Metal1", 0, y - 105, 1600 - space, y + 105)),
                          ("Q", Rect("Metal1", 1800 + space, y - 105, 5760, y + 105))]

    assert widen(checked, route, "P") is None
    with pytest.raises(RouterError, match="rule T7"):
        check_pin_spans(checked, route)


# ----------------------------------------------------------------------
# T8  channel capacity
# ----------------------------------------------------------------------

def nets_over(extra):
    """A and B both cross 0.98 to 2.98 um, and C adds a third trunk from 1.48 to 2.48 um."""
    terminals = [top("A", 480), top("A", 3480), bottom("B", 980), bottom("B", 2980)]
    if extra:
        terminals += [top("C", 1480), top("C", 2480)]
    return terminals


@pytest.fixture
def drawn(monkeypatch):
    """Every entry into the router's draw, recorded before it draws."""
    calls = []
    original = router_module.draw

    def spy(*args):
        calls.append(args)
        return original(*args)
    monkeypatch.setattr(router_module, "draw", spy)
    return calls


def test_t8_channel_at_capacity_routes(rules, channel, drawn):
    rows, columns = channel
    terminals = nets_over(False)
    found = tracks(router(rules, rows[:2], columns, terminals).route(terminals))
    assert sorted(found.values()) == rows[:2]
    assert drawn


def test_t8_channel_over_capacity_fails_undrawn(rules, channel, drawn):
    rows, columns = channel
    terminals = nets_over(True)
    with pytest.raises(RouterError, match=r"column x = (1\.480|2\.480) um"):
        router(rules, rows[:2], columns, terminals).route(terminals)
    assert not drawn


@pytest.mark.parametrize("extra, blocked", [
    (True,  1480),
    (True,  2480),
    pytest.param(False, 1980, marks=BETWEEN_COLUMNS),
])
def test_t8_error_names_the_densest_column(rules, channel, drawn, extra, blocked):
    rows, columns = channel

    # a foreign Metal1 pad on the lower track leaves one free track at blocked
    half = CONTACT_HALF
    pad = ("Z", Rect("Metal1", blocked - half, rows[0] - half, blocked + half, rows[0] + half))
    terminals = nets_over(extra)
    with pytest.raises(RouterError, match=re.escape(f"column x = {blocked / 1000:.3f} um")):
        router(rules, rows[:2], columns, terminals, pad).route(terminals)
    assert not drawn


# ----------------------------------------------------------------------
# Cuts on Metal2: pieces, jumpers and bridges
# ----------------------------------------------------------------------

def crossed(left, right):
    """A above B at the left column and below it at the right: a cycle with no middle."""
    return [top("A", left), bottom("B", left), bottom("A", right), top("B", right)]


def test_cycle_broken_by_a_metal2_piece(rules, channel):
    rows, columns = channel
    terminals = crossed(480, 1440)
    route = router(rules, rows, columns, terminals).route(terminals)

    # one net is laid wholly on Metal2 and takes no trunk
    assert len(route.pieces) == 1
    pieced = route.pieces[0][0]
    assert pieced in ("A", "B")
    assert all(base(trunk.net) != pieced for trunk in route.trunks)


def test_cycle_with_no_cut_fails(rules, channel):
    rows, columns = channel

    # foreign contacts beside every column keep each from a branch, and no
    # Metal2 track lies between the columns for a jumper
    terminals = crossed(500, 940)
    beside = [("Z", Rect("Metal1", x - CONTACT_HALF, low, x + CONTACT_HALF, high))
              for x in (160, 1260) for low, high in (TOP_CONTACT, BOTTOM_CONTACT)]
    with pytest.raises(RouterError, match="constraint cycle"):
        router(rules, rows, columns, terminals, *beside).route(terminals)


@pytest.mark.parametrize("cuts, routes", [(0, False), (1, True)])
def test_metal2_cut_relieves_a_channel_over_capacity(rules, channel, cuts, routes):
    rows, columns = channel

    # a third net on gates crosses A and B on two tracks
    gates = [Terminal("C", x, "gate", pad_range=(rows[0], rows[1])) for x in (1000, 4000)]
    terminals = nets_over(False) + gates
    channel_router = Router(rules, rows[:2], columns,
                            [(t.net, t.metal) for t in terminals if t.metal],
                            settings=Settings(cuts=cuts))
    if not routes:
        with pytest.raises(RouterError, match="channel over capacity"):
            channel_router.route(terminals)
        return

    # one cut, a bridge on Metal2 tracks or a piece between two contacts
    route = channel_router.route(terminals)
    bridges = [jumper for jumper in route.jumpers if jumper[1] != jumper[2]]
    assert len(bridges) + len(route.pieces) == 1
    assert all(x in columns for _, x0, x1, _ in bridges + route.pieces for x in (x0, x1))


# ----------------------------------------------------------------------
# Contacts that cannot branch, and pin straps
# ----------------------------------------------------------------------

@pytest.mark.parametrize("closer, edge", [(0, False), (GRID, True), (-GRID, False)])
def test_contact_out_of_branch_reach_orders_its_net(rules, channel, closer, edge):
    rows, columns = channel

    # a foreign contact whose Metal1 begins at a Via1 landing's half width and the
    # Metal1 spacing past the track at 0.96 um leaves A's contact there one branch
    edge_x = 960 + rules.via1_metal1[1] // 2 + rules.M1_b - closer
    terminals = [top("A", 960), top("A", 1900), bottom("B", 100), bottom("B", 2500)]
    obstacles = [(t.net, t.metal) for t in terminals] + [
        ("Z", Rect("Metal1", edge_x, TOP_CONTACT[0], edge_x + 2 * CONTACT_HALF, TOP_CONTACT[1]))]
    edges = Channel(rules, rows, columns, obstacles).constraints(group(terminals))
    assert (("A", "B", 1) in edges) == edge


@pytest.mark.parametrize("covered", [False, True])
def test_single_column_pin_takes_a_strap_where_no_trunk_passes(rules, channel, covered):
    rows, columns = channel
    terminals = [top("X", 1440), bottom("X", 1440)]
    if covered:
        terminals += [top("A", 100), top("A", 2400)]
    route = router(rules, rows, columns, terminals, pins=["X"]).route(terminals)
    trunks = [trunk.net for trunk in route.trunks]
    assert ("X" in trunks) == covered
    assert "X" in route.access


def test_pin_with_every_track_covered_fails(rules, channel):
    rows, columns = channel
    blocker = Rect("Metal2", 0, 0, SITES * 480, 3780)
    terminals = [top("P", 480), top("P", 960)]
    channel_router = router(rules, rows, columns, terminals, ("Y", blocker), pins=["P"])
    with pytest.raises(RouterError, match="pin P has no access point"):
        channel_router.route(terminals)


@pytest.mark.parametrize("left, right, crossed", [(720, 1680, True), (480, 1440, False)])
def test_cycle_broken_where_a_column_branches_both_ways(rules, channel, left, right, crossed):
    rows, columns = channel

    # between two Metal2 tracks, a column's top contact can branch to one track and its
    # bottom contact to the other, so the pair there orders nothing; on a track, the
    # other track lies beyond a jog, and a Metal2 piece breaks the cycle instead
    terminals = [top("A", left), bottom("B", left), bottom("A", right), top("B", right)]
    route = router(rules, rows, columns, terminals).route(terminals)
    assert bool(route.pieces) != crossed
    if crossed:
        assert len({x for _, x, _ in route.branches}) >= 2


# ----------------------------------------------------------------------
# Metal2 paths of bridges and pieces
# ----------------------------------------------------------------------

@pytest.mark.parametrize("reach, wall, layers", [
    (2100, False, {"Metal2"}),
    (3780, False, {"Metal1", "Metal2", "Via1"}),
    (3780, True,  None),
], ids=["over_the_branch", "under_it_on_metal1", "walled"])
def test_metal2_path_goes_round_a_branch(rules, channel, reach, wall, layers):
    rows, columns = channel
    bare = Channel(rules, rows, columns)

    # a foreign branch on the 1.44 um track from the bottom up to reach, and a
    # foreign Metal1 wall over the whole channel beside it
    shapes = [("Y", Rect("Metal2", 1340, 0, 1540, reach))]
    if wall:
        shapes.append(("Y", Rect("Metal1", 1340, 0, 1540, 3780)))
    path = metal2.maze(bare, [], "N", shapes, [(960, 1260)], [(1920, 1260)])
    if layers is None:
        assert path is None
        return
    first, last, drawn = path
    assert (first, last) == ((960, 1260), (1920, 1260))
    assert {rect.layer for rect in drawn} == layers
    assert all(distance(rect, other) >= bare.spacing(rect)
               for rect in drawn for _, other in shapes if other.layer == rect.layer)


# ----------------------------------------------------------------------
# Lessons from failed stubs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("lesson, apart, above", [
    (None,                  False, None),
    (("apart", "A", "B"),   True,  None),
    (("above", "B", "A"),   True,  "B"),
], ids=["none", "apart", "above"])
def test_assignment_keeps_a_lesson(rules, channel, lesson, apart, above):
    rows, columns = channel

    # A and B can share the top track, as the left-edge order puts them
    terminals = [top("A", 480), top("A", 960), top("B", 1920), top("B", 2880)]
    channel_router = router(rules, rows, columns, terminals)
    first = next(assignments(channel_router.channel, Settings(), group(terminals), [],
                             [lesson] if lesson else []))
    assert (first["A"] != first["B"]) == apart
    if above:
        assert first[above] > first["A" if above == "B" else "B"]


def drawn_under(rules, channel, tolerant):
    """A drawn below B, whose trunk on the top track crosses A's stubs.

    A's contact at 0.96 um has foreign contacts too near for a branch.
    """
    rows, columns = channel
    terminals = [top("A", 960), top("A", 2400), top("B", 100), top("B", 2880)]
    beside = [("Z", Rect("Metal1", x - CONTACT_HALF, TOP_CONTACT[0], x + CONTACT_HALF,
                         TOP_CONTACT[1])) for x in (960 - 340, 960 + 340)]
    channel_router = router(rules, rows, columns, terminals, *beside)
    with pytest.raises(Conflict) as caught:
        draw(channel_router.channel, Settings(tolerant=tolerant), [], group(terminals), {},
             {"A": rows[0], "B": rows[-1]})
    return caught.value


def test_failed_stub_teaches_an_order(rules, channel):
    assert ("above", "A", "B") in drawn_under(rules, channel, False).learned


def test_tolerant_draw_counts_what_it_left(rules, channel):
    conflict = drawn_under(rules, channel, True)
    # both of A's stubs cross B's trunk on the top track, and neither can branch
    assert conflict.count == len(conflict.failures) == 2
    assert [failure.split(":")[0] for failure in conflict.failures] == [
        "top terminal of A at x = 0.960 um", "top terminal of A at x = 2.400 um"]


# ----------------------------------------------------------------------
# Metal2 lanes beyond the contact rows, bridge orders and run-on seats
# ----------------------------------------------------------------------

# contact Metal1 as the placement draws it in a row cell for a core device and
# for an output inverter's N device, and the lanes that RowCell gives the router
# of a cell with Metal2 cuts
CELL_TOP    = (3020, 3280)
CELL_BOTTOM = (500, 760)
TALL_BOTTOM = (500, 1200)
LANES       = (455, 3325)


def laned(rules, channel, lanes=LANES):
    rows, columns = channel
    return Channel(rules, rows, columns, [], lanes=lanes)


def contact(kind, span, x=960):
    low, high = span
    return Terminal("A", x, kind, Rect("Metal1", x - 80, low, x + 80, high))


@pytest.mark.parametrize("cuts, lanes", [(1, [455, 3325]), (0, [])])
def test_lanes_lie_on_the_edge_of_the_t9_band(template, rules, cuts, lanes):
    # hand values: the band's 0.355 um and half a lane wire's 0.20 um from each rail
    cell = RowCell("lanes", SITES, [Diff()], 0, [], template, Settings(cuts=cuts))
    router_ = cell.layout()[0].channel
    height = nm(template["rails"]["vdd_y"])
    assert router_.lanes == lanes
    if lanes:
        half = rules.via1_metal2[1] // 2
        assert router_.lanes[0] - half == rules.rail_band
        assert height - (router_.lanes[1] + half) == rules.rail_band


@pytest.mark.parametrize("kind, along, span, lanes, expected", [
    ("top",    "x", CELL_TOP,    LANES, 3150),
    ("top",    "y", CELL_TOP,    LANES, 3135),
    ("bottom", "x", CELL_BOTTOM, LANES, 630),
    ("bottom", "y", CELL_BOTTOM, LANES, 645),
    ("bottom", "x", TALL_BOTTOM, LANES, 910),
    ("bottom", "x", TALL_BOTTOM, (),    850),
    ("bottom", "y", TALL_BOTTOM, LANES, 645),
])
def test_via_row_keeps_the_cap_clear_of_the_lane(rules, channel, kind, along, span, lanes,
                                                 expected):
    # hand values: a lane wire's half height 0.10 um, the Metal2 spacing 0.21 um and
    # half the cap's long side 0.145 um put a landing along x 0.455 um inside the lane,
    # at 0.91 um, where the tall contact holds its cut; a landing along y keeps its
    # outer edge on the contact's, so it stays
    assert via_row(laned(rules, channel, lanes), contact(kind, span), along) == expected


@pytest.mark.parametrize("top, moved", [(1005, True), (1000, False)])
def test_via_row_stays_where_the_cut_would_leave_the_contact(rules, channel, top, moved):
    # at 0.91 um the cut's upper edge lies on a contact Metal1 up to 1.005 um;
    # 5 nm less leaves the cut off the contact, so the Via1 stays at the centre
    y = via_row(laned(rules, channel), contact("bottom", (500, top)), "x")
    assert y == (910 if moved else (500 + top) // 2)


@pytest.mark.parametrize("kind, along, span, expected", [
    ("bottom", "x", CELL_BOTTOM, 865),
    ("bottom", "y", CELL_BOTTOM, 865),
    ("top",    "x", CELL_TOP,    2915),
    ("bottom", "x", TALL_BOTTOM, None),
    ("bottom", "y", TALL_BOTTOM, 865),
])
def test_lane_row_raises_a_via_that_leaves_the_lane_no_room(rules, channel, kind, along, span,
                                                            expected):
    # hand values: the lane wire's edge at 0.555 um, the Metal2 spacing 0.21 um and a
    # flat cap's half height 0.10 um give 0.865 um, and 3.325 - 0.10 - 0.21 - 0.10
    # gives 2.915 um; the tall contact's Via1 along x at 0.91 um already clears the
    # lane, and along y at 0.645 um does not
    assert lane_row(laned(rules, channel), contact(kind, span), along) == expected
    assert lane_row(laned(rules, channel, ()), contact(kind, span), along) is None


@pytest.mark.parametrize("kind, span", [("bottom", (500, 740)), ("bottom", CELL_BOTTOM),
                                        ("top", CELL_TOP)])
def test_raised_branch_keeps_the_lane_and_the_next_track(rules, channel, kind, span):
    rows, _ = channel
    grid = laned(rules, channel)
    terminal = contact(kind, span)
    track = rows[1] if kind == "bottom" else rows[-2]
    option = branch(grid, 960, track, terminal, "x", flat=True)
    via, landing, cap_ = option.contact[:3]
    lane = grid.lanes[0] if kind == "bottom" else grid.lanes[-1]
    wire = Rect("Metal2", 0, lane - 100, 5760, lane + 100)

    # the flat cap and the branch wire keep exactly the Metal2 spacing from the lane
    assert cap_.width > cap_.height == rules.via1_metal2[1]
    assert distance(cap_, wire) == distance(option.wire, wire) == rules.Mn_b

    # the landing keeps the Metal1 spacing from a trunk on the next track in
    assert landing.width > landing.height
    assert distance(landing, grid.trunk_rect(track, 960, 960)) >= rules.M1_b

    # the contact, riser, jog and landing are one piece of Metal1
    metal1 = [rect for rect in option.contact if rect.layer == "Metal1"] + [terminal.metal]
    assert len(connected(metal1)) == 1
    risers = [rect for rect in option.contact[4:] if rect.x0 == 880 and rect.x1 == 1040]
    assert bool(risers) == (span == (500, 740))


@pytest.mark.parametrize("lanes, top, path", [
    (LANES, 3015, True),
    (LANES, 3020, False),
    ((),    3015, False),
], ids=["at_the_spacing", "5nm_closer", "no_lanes"])
def test_bridge_passes_a_wall_of_branches_on_the_lane(rules, channel, lanes, top, path):
    channel_router = laned(rules, channel, lanes)

    # a foreign branch on the 1.44 um track from the cell's bottom up to top, with
    # Metal1 beside it over the whole channel, leaves only the upper lane
    shapes = [("Y", Rect("Metal2", 1340, 0, 1540, top)),
              ("Y", Rect("Metal1", 1340, 0, 1540, 3780))]
    found = metal2.maze(channel_router, [], "N", shapes, [(960, 1260)], [(1920, 1260)])
    if not path:
        assert found is None
        return
    first, last, drawn = found
    assert (first, last) == ((960, 1260), (1920, 1260))
    assert max(rect.y1 for rect in drawn if rect.layer == "Metal2") == LANES[1] + 100
    assert all(distance(rect, other) >= channel_router.spacing(rect)
               for rect in drawn for _, other in shapes if other.layer == rect.layer)


# ----------------------------------------------------------------------
# T9  cell Metal2 clear of the power grid's Via1 pads on the rails
# ----------------------------------------------------------------------

RAILS = (("VSS", 0), ("VDD", 3780))


def test_t9_band_from_the_via1_pad_and_the_metal2_spacing(template, rules):
    pad = round(max(template["via1"]["metal2"]) * 1000)
    spacing = round(template["rules"]["Mn_b"] * 1000)

    # half of 0.29 um plus 0.21 um with today's rule values
    assert rules.rail_band == pad // 2 + spacing == 355


@pytest.mark.parametrize("rail, closer", [("VSS", 0), ("VSS", GRID), ("VDD", 0), ("VDD", GRID)])
def test_t9_metal2_on_the_band_edge_and_just_inside(rules, channel, rail, closer):
    rows, columns = channel
    bare = Channel(rules, rows, columns, width=SITES * 480, rails=RAILS)
    route = Route()
    if rail == "VSS":
        route.add("N", Rect("Metal2", 860, 355 - closer, 1060, 1200))
    else:
        route.add("N", Rect("Metal2", 860, 2600, 1060, 3780 - 355 + closer))
    if not closer:
        check_route(bare, route)
        return
    with pytest.raises(RouterError, match=f"rule T9: Metal2 of N .* 0.350 um from the {rail} rail"):
        check_route(bare, route)


@pytest.mark.parametrize("first", ["near", "far"])
def test_t9_names_the_closest_of_two_shapes(rules, channel, first):
    rows, columns = channel
    bare = Channel(rules, rows, columns, width=SITES * 480, rails=RAILS)
    shapes = {"near": ("P", Rect("Metal2", 860, 200, 1060, 1000)),
              "far":  ("Q", Rect("Metal2", 1820, 300, 2020, 1000))}
    route = Route()
    for key in (first, "far" if first == "near" else "near"):
        route.add(*shapes[key])
    with pytest.raises(RouterError, match="Metal2 of P .* 0.200 um from the VSS"):
        check_route(bare, route)


def test_t9_pads_keep_a_maze_path_out_of_the_band(rules, channel):
    rows, columns = channel
    bare = Channel(rules, rows, columns, width=SITES * 480, rails=RAILS)

    # a foreign branch from the bottom of the cell to 3.015 um leaves only the lane
    # above it, and without lanes the band leaves no way round
    shapes = [("Y", Rect("Metal2", 1340, -500, 1540, 3015)),
              ("Y", Rect("Metal1", 1340, 0, 1540, 3780))]
    assert metal2.maze(bare, [], "N", list(bare.obstacles) + shapes,
                       [(960, 1260)], [(1920, 1260)]) is None
    assert [net for net, _ in bare.rail_pads] == ["VSS", "VDD"]
    assert all(rect.height == max(rules.via1_metal2) for _, rect in bare.rail_pads)


def test_t9_holds_on_every_drawn_cell(template, rules):
    for name in ("glean_xor2_1", "glean_fa_1"):
        cell = load(os.path.join(CELLS, f"{name}.py")).draw(template)
        metal2_ = [shape for shape in cell.shapes if shape.layer == "Metal2"]
        height = nm(template["rails"]["vdd_y"])
        assert min(min(shape.y0, height - shape.y1) for shape in metal2_) >= rules.rail_band


@pytest.mark.parametrize("tracks_past, found", [(metal2.RUN_ON, True), (metal2.RUN_ON + 1, False)])
def test_bridge_seat_may_run_on_past_the_last_terminal(rules, channel, tracks_past, found):
    rows, columns = channel
    bare = Channel(rules, rows, columns)
    trunk = Trunk("N", [top("N", 960)], rules.M1_a // 2, rows[1])

    # foreign Metal2 covers every track up to the free one, tracks_past pitches on
    free = 960 + tracks_past * 480
    drawn = [("Y", Rect("Metal2", x - 100, 0, x + 100, 3780))
             for x in columns if x <= 4800 and x != free]
    seats = metal2.seats(bare, "N", drawn, trunk, 900, 1000, after=metal2.RUN_ON * 480)
    assert seats == ([(free, rows[1])] if found else [])


def test_bridge_seat_run_on_meets_foreign_metal1(rules, channel):
    rows, columns = channel
    bare = Channel(rules, rows, columns)
    trunk = Trunk("N", [top("N", 960)], rules.M1_a // 2, rows[1])
    drawn = [("Y", Rect("Metal2", x - 100, 0, x + 100, 3780)) for x in columns if x < 1440]
    free = metal2.seats(bare, "N", drawn, trunk, 900, 1000, after=960)
    assert free and free[0] == (1440, rows[1])

    # a foreign pad on the same track between the trunk and the seat
    drawn.append(("Y", Rect("Metal1", 1150, rows[1] - 80, 1200, rows[1] + 80)))
    assert metal2.seats(bare, "N", drawn, trunk, 900, 1000, after=960) == []


class FakeBridges:
    """Bridges drawn by a stand-in for metal2.bridge: Q fails once P is drawn."""

    def __init__(self, orders, blocking=True):
        self.orders = orders
        self.blocking = blocking
        self.calls = []

    def install(self, monkeypatch):
        fake = self

        def bridge(drawing, grouped, net, left_end, right_end):
            fake.calls.append(net)
            if net == "Q" and (fake.blocking == "always" or
                               (fake.blocking and any(n == "P" for n, _ in drawing.drawn))):
                raise RouterError(f"the Metal2 bridge of {net} finds no path")
            drawing.add(net, Rect("Metal2", left_end[0], 3475, right_end[0], 3675))
            drawing.route.jumpers.append((net, left_end[0], right_end[0], 3575))
            left_end[1].grow(left_end[0] - 145, left_end[0] + 145)

        monkeypatch.setattr(metal2, "bridge", bridge)

    def drawing(self, channel, route, shapes):
        return Drawing(channel, Settings(bridge_orders=self.orders), [], route, shapes)


def two_bridges(rules, channel):
    rows, columns = channel
    bare = Channel(rules, rows, columns)
    grouped, trunks = {}, []
    for net, (x0, x1), y in (("P", (960, 2400), rows[0]), ("Q", (1440, 2880), rows[1])):
        for part, (x, partner, other) in enumerate(((x0, x1, x0 - 480), (x1, x0, x1 + 480))):
            name = f"{net}~{part}"
            grouped[name] = [top(name, other), joint(name, x, partner)]
            trunks.append(Trunk(name, grouped[name], rules.M1_a // 2, y))
    return bare, grouped, trunks


@pytest.mark.parametrize("orders, drawn", [(2, True), (1, False)])
def test_failed_bridge_is_drawn_first_next_time(rules, channel, monkeypatch, orders, drawn):
    fake = FakeBridges(orders)
    fake.install(monkeypatch)
    bare, grouped, trunks = two_bridges(rules, channel)
    extents = [(trunk.x0, trunk.x1) for trunk in trunks]
    route, shapes = Route(), []
    if not drawn:
        with pytest.raises(RouterError, match="bridge of Q"):
            metal2.jumpers(fake.drawing(bare, route, shapes), trunks, grouped)
        assert fake.calls == ["P", "Q"]
        return
    metal2.jumpers(fake.drawing(bare, route, shapes), trunks, grouped)

    # the first order's P is taken up with every trunk it grew, and Q goes first
    assert fake.calls == ["P", "Q", "Q", "P"]
    assert [net for net, *_ in route.jumpers] == ["Q", "P"]
    assert [net for net, _ in route.shapes] == ["Q", "P"] == [net for net, _ in shapes]
    grown = [index for index, trunk in enumerate(trunks) if (trunk.x0, trunk.x1) != extents[index]]
    assert [trunks[index].net for index in grown] == ["P~0", "Q~0"]


def test_bridge_failing_in_every_order_raises_the_first_failure(rules, channel, monkeypatch):
    fake = FakeBridges(8, blocking="always")
    fake.install(monkeypatch)
    bare, grouped, trunks = two_bridges(rules, channel)
    route, shapes = Route(), []
    with pytest.raises(RouterError, match="bridge of Q"):
        metal2.jumpers(fake.drawing(bare, route, shapes), trunks, grouped)

    # Q failed after P, then failed first, so no third order was tried; nothing stays drawn
    assert fake.calls == ["P", "Q", "Q"]
    assert route.shapes == [] and shapes == [] and route.jumpers == []


@pytest.mark.parametrize("spans, count", [
    ([(960, 4800), (1440, 4320), (1920, 3840)], 1),
    ([(960, 4800), (1440, 4320), (5280, 6720)], 0),
    ([(960, 4800), (1440, 4320), (1920, 2880)], 0),
    ([(960, 1920), (5280, 6720), (5760, 7200), (6240, 7680)], 1),
    ([(5280, 6720), (5760, 7200), (6240, 7680), (960, 1920)], 1),
], ids=["three_long", "two_long", "third_short", "worst_on_the_right", "listed_first"])
def test_stacked_counts_long_cuts_past_the_lanes(rules, channel, spans, count):
    # a cut of two Metal2 pitches (0.96 um) is short; the worst column is found
    # wherever it lies, and whatever order the nets come in
    grouped = {}
    for index, (x0, x1) in enumerate(spans):
        net = f"N{index}"
        grouped[f"{net}~0"] = [joint(f"{net}~0", x0, x1)]
        grouped[f"{net}~1"] = [joint(f"{net}~1", x1, x0)]
    assert stacked(laned(rules, channel), grouped) == count


def test_index_agrees_with_a_plain_scan(rules):
    import random
    generator = random.Random(7)
    shapes = []
    for _ in range(300):
        x, y = generator.randrange(-500, 8000, 5), generator.randrange(0, 3780, 5)
        layer = generator.choice(["Metal1", "Metal2", "Via1"])
        shapes.append((generator.choice("ABC"), Rect(layer, x, y, x + generator.randrange(5, 2500, 5),
                                                     y + generator.randrange(5, 600, 5))))
    index = Index(shapes, 220)
    for _ in range(500):
        x, y = generator.randrange(-500, 8000, 5), generator.randrange(0, 3780, 5)
        rect = Rect(generator.choice(["Metal1", "Metal2", "Via1"]), x, y, x + 200, y + 290)
        space = generator.choice([180, 210, 220])
        net = generator.choice("ABC")
        assert (index.clash(rect, net, space) is None) == (clash(rect, net, shapes, space) is None)


def test_index_refuses_a_spacing_past_its_reach():
    index = Index([], 220)
    with pytest.raises(ValueError, match="exceeds the index's reach"):
        index.clash(Rect("Metal2", 0, 0, 200, 200), "A", 225)
