# ----------------------------------------------------------------------
# draw.py    Stubs, branches, pads and pins on one track assignment
# ----------------------------------------------------------------------

from glean.primitives import Rect, gate_contact, via1
from glean.route.branches import branch_options
from glean.route.geometry import clash, distance
from glean.route.metal2 import draw_piece, jumpers
from glean.route.nets import Conflict, Drawing, Route, RouterError, Trunk, base
from glean.route.pins import widen


def draw(channel, settings, via_rows, grouped, straps, placed):
    """Draw every connection on one track assignment, or raise Conflict."""
    order = sorted(placed, key=lambda net: (min(t.x for t in grouped[net]), net))
    trunks = [Trunk(net, grouped[net], channel.rules.M1_a // 2, placed[net]) for net in order]
    drawing = Drawing(channel, settings, via_rows, Route(trunks, straps), list(channel.obstacles))
    route = drawing.route

    # stubs see each trunk with its gate ends pulled back by a pad's shift
    half = channel.rules.M1_a // 2
    for trunk in trunks:
        x0 = trunk.left - half + (channel.shift if trunk.gate_ends[0] else 0)
        x1 = trunk.right + half - (channel.shift if trunk.gate_ends[1] else 0)
        if x1 > x0:
            rect = channel.wire_rect(trunk.track, x0, x1)
            drawing.drawn.append((base(trunk.net), rect))
            drawing.owners.append((trunk, rect))

    # a tolerant draw counts what it could not connect and goes on
    taught = []

    def attempt(step, *args):
        try:
            step(drawing, *args)
        except RouterError as error:
            if not settings.tolerant:
                raise
            route.failures.append(str(error))
            if isinstance(error, Conflict):
                taught.extend(error.learned)

    for net, terminals in sorted(straps.items()):
        attempt(strap, net, terminals)
    for trunk in trunks:
        for terminal in grouped[trunk.net]:
            if terminal.kind in ("top", "bottom"):
                attempt(connect, trunk, terminal)
    for trunk in trunks:
        for terminal in grouped[trunk.net]:
            if terminal.kind == "gate":
                attempt(pad, trunk, terminal)

    # Metal2 across the channel before the pins, whose access points then keep clear of it
    attempt(jumpers, trunks, grouped)
    for net, terminals in sorted(grouped.items()):
        if net not in placed:
            attempt(draw_piece, net, terminals)
    for net in channel.pin_nets:
        attempt(pin, net, trunks)

    # the trunks last, stretched over everything they feed
    for trunk in trunks:
        route.add(base(trunk.net), channel.wire_rect(trunk.track, trunk.x0, trunk.x1))

    # then each pin run along a free track where its Metal2-free span is short
    for net in channel.pin_nets:
        if net in route.access:
            rect = widen(channel, route, net)
            if rect is not None:
                route.widened.append((net, rect))
    if route.failures:
        raise Conflict(f"{len(route.failures)} connections not drawn, the first: "
                       f"{route.failures[0]}", taught, route.failures)
    return route


def strap(drawing, net, terminals):
    channel = drawing.channel
    low = min(t.metal.y0 for t in terminals)
    high = max(t.metal.y1 for t in terminals)
    x = terminals[0].x
    half = channel.rules.M1_a // 2
    rect = Rect("Metal1", x - half, low, x + half, high)
    found = clash(rect, net, drawing.drawn, channel.space1)
    if found:
        raise RouterError(f"the strap of {net} at x = {x / 1000:.3f} um meets {found[0]}")
    drawing.add(net, rect)


def connect(drawing, trunk, terminal):
    """A contact to its trunk: a Metal1 stub, else a Metal2 branch."""
    channel, drawn = drawing.channel, drawing.drawn
    net = base(trunk.net)
    y = trunk.track
    half = channel.rules.M1_a // 2
    reach = channel.wire // 2
    metal = terminal.metal
    if terminal.kind == "top":
        stub = Rect("Metal1", terminal.x - half, y - reach, terminal.x + half, metal.y1)
    else:
        stub = Rect("Metal1", terminal.x - half, metal.y0, terminal.x + half, y + reach)
    if clash(stub, net, drawn, channel.space1) is None:
        drawing.add(net, stub)
        trunk.grow(stub.x0, stub.x1)
        return

    # the first branch kept off only by trunks on its own track teaches them apart
    owned = {id(rect): other for other, rect in drawing.owners}
    apart = None
    for option in branch_options(channel, terminal, y):
        near = [(other, rect) for shape in option.shapes for other, rect in drawn
                if other != net and rect.layer == shape.layer
                and distance(shape, rect) < channel.spacing(shape)]
        if not near:
            for rect in option.shapes:
                drawing.add(net, rect)
            drawing.route.branches.append((net, option.x, terminal.x))
            trunk.grow(option.x - channel.land_long // 2, option.x + channel.land_long // 2)
            return
        if apart is None and all(id(rect) in owned and owned[id(rect)].track == trunk.track
                                 for _, rect in near):
            apart = [("apart", trunk.net, owned[id(rect)].net) for _, rect in near]
    if apart:
        raise Conflict(f"{terminal.kind} terminal of {net} at x = {terminal.x / 1000:.3f} um: "
                       f"its Metal2 branch meets a trunk on its own track", apart)

    # the stub teaches its trunk apart from, or past, each trunk it meets
    learned = []
    for other, rect in drawing.owners:
        if base(other.net) == net or distance(stub, rect) >= channel.space1:
            continue
        if other.track == trunk.track:
            learned.append(("apart", trunk.net, other.net))
        elif terminal.kind == "top":
            learned.append(("above", trunk.net, other.net))
        else:
            learned.append(("above", other.net, trunk.net))
    raise Conflict(f"{terminal.kind} terminal of {net} at x = {terminal.x / 1000:.3f} um: "
                   f"a Metal1 stub meets another net and no Metal2 track within "
                   f"{channel.jog / 1000:.3f} um is free", learned)


def pad(drawing, trunk, terminal):
    """The gate contact on the trunk's track, shifted along x to clear other nets."""
    channel, drawn = drawing.channel, drawing.drawn
    rules = channel.rules
    net = base(trunk.net)
    y = trunk.track
    offsets = [0]
    for shift in range(rules.grid, channel.shift + 1, rules.grid):
        offsets += [-shift, shift]
    active = [(None, rect) for _, rect in drawn if rect.layer == "Activ"]
    for along in ("x", "y"):
        for offset in offsets:
            x = terminal.x + offset
            shapes, poly, metal = gate_contact(rules, x, y, along)
            polys = [poly]
            if terminal.line is not None and terminal.gate_part != "shared":
                x0, x1, reach = terminal.line
                polys.append(Rect("GatPoly", x0, min(y, reach), x1, max(y, reach)))
            if clash(metal, net, drawn, channel.space1) or \
                    any(clash(part, net, drawn, rules.Gat_b) for part in polys) or \
                    clash(Rect("Activ", poly.x0, poly.y0, poly.x1, poly.y1), "", active,
                          rules.Gat_d):
                continue
            for rect in shapes + polys[1:]:
                drawing.add(net, rect)
            drawing.route.pads[(terminal.x, terminal.gate_part)] = (x, y)
            trunk.grow(metal.x0, metal.x1)
            return
    raise RouterError(f"gate of {net} at x = {terminal.x / 1000:.3f} um: no pad position "
                      f"on the track at y = {y / 1000:.3f} um clears the other nets")


def pin(drawing, net, trunks):
    """An access point where a Metal2 track crosses the net's trunk or strap on a
    Metal1 track, clear of cell Metal2."""
    channel, drawn = drawing.channel, drawing.drawn
    reach = channel.reach
    own = [trunk for trunk in trunks if base(trunk.net) == net]
    candidates = [(trunk.track, x, trunk) for trunk in own for x in channel.metal2_tracks
                  if trunk.x0 - reach <= x <= trunk.x1 + reach]

    # failing those, the trunk may run on by up to two Metal2 tracks either side
    run = 2 * channel.pitch2
    farther = [(trunk.track, x, trunk) for trunk in own for x in channel.metal2_tracks
               if trunk.x0 - reach - run <= x <= trunk.x1 + reach + run
               and (trunk.track, x, trunk) not in candidates]
    farther.sort(key=lambda c: min(abs(c[1] - c[2].x0), abs(c[1] - c[2].x1)))
    half_short = channel.land_short // 2
    for strap_metal in [rect for other, rect in drawing.route.shapes if other == net and
                     rect.layer == "Metal1" and rect.height > channel.land_short]:
        middle = (strap_metal.x0 + strap_metal.x1) // 2
        candidates += [(y, x, None) for y in channel.tracks for x in channel.metal2_tracks
                       if strap_metal.y0 + half_short <= y <= strap_metal.y1 - half_short
                       and abs(x - middle) <= channel.land_long // 2 + strap_metal.width // 2]
    for y, x, trunk in sorted(candidates, key=lambda c: c[1]) + farther:
        shapes = via1(channel.rules, x, y)
        landing = next(rect for rect in shapes if rect.layer == "Metal1")
        cap = next(rect for rect in shapes if rect.layer == "Metal2")
        if trunk is not None:
            landing = channel.wire_rect(y, min(landing.x0, trunk.x1), max(landing.x1, trunk.x0))
        if clash(landing, net, drawn, channel.space1):
            continue
        if any(distance(cap, rect) < channel.space2 for _, rect in drawn if rect.layer == "Metal2"):
            continue
        if trunk is not None:
            trunk.grow(landing.x0, landing.x1)
        drawing.add(net, landing)
        drawing.route.access[net] = (x, y)
        return
    raise RouterError(f"pin {net} has no access point: no Metal2 track crosses its trunk "
                      f"or strap on a Metal1 track clear of cell Metal2")
