# ----------------------------------------------------------------------
# metal2.py    Jumpers, bridges and pieces drawn as Metal2 paths
# ----------------------------------------------------------------------

import heapq
import math

from glean.primitives import Rect, via1
from glean.route.branches import branch_options
from glean.route.geometry import Index, clash
from glean.route.nets import BridgeFailure, RouterError, Terminal, base

# Metal2 pitches that a bridged part's trunk may run on past its last terminal
RUN_ON = 3


# ----------------------------------------------------------------------
# Maze
# ----------------------------------------------------------------------

def heights(channel, via_rows):
    """Heights a horizontal Metal2 wire may take: the Via1 rows, every quarter
    Metal1 pitch over the channel's tracks, since Metal2 keeps no Metal1 track,
    and the lanes beyond the contact rows."""
    step = channel.pitch // 4 if channel.pitch else 1
    span = range(channel.tracks[0], channel.tracks[-1] + 1, step)
    return sorted(set(channel.tracks) | set(via_rows) | set(span) | set(channel.lanes))


def relax(queue, best, back, cost, state_node, step, node, way):
    state = (state_node, step)
    if cost < best.get(state, math.inf):
        best[state] = cost
        back[state] = (node, way)
        heapq.heappush(queue, (cost, state_node, step))


def maze(channel, via_rows, net, drawn, starts, ends):
    """The cheapest path on Metal2, and on Metal1 along its tracks, from a start to an end.

    Metal2 wires keep to Metal2 tracks when vertical and to the heights
    of heights() when horizontal. Metal1 wires run along Metal1 tracks
    and change layer by a Via1 where a Metal2 track crosses. Each wire
    and Via1 keeps the spacing from other nets' shapes. Cost is length,
    with a penalty for a bend and a larger one for a Via1, so a path
    stays on Metal2 where it can. Starts and ends are on Metal2. Returns
    (first, last, shapes) or None.
    """
    if not starts or not ends:
        return None
    half = channel.cap_short // 2
    points = list(starts) + list(ends)
    low, high = min(x for x, _ in points), max(x for x, _ in points)
    xs = sorted({x for x, _ in points} | {x for x in channel.metal2_tracks if low <= x <= high})
    ys = sorted({y for _, y in points} | set(heights(channel, via_rows)))
    index = Index([(other, rect) for other, rect in drawn
                   if rect.layer in ("Metal1", "Metal2", "Via1")],
                  max(channel.space1, channel.space2, channel.space_via))

    def wire(layer, a, b):
        (xa, ya), (xb, yb) = a, b
        if layer == "Metal2":
            return [Rect("Metal2", min(xa, xb) - half, min(ya, yb) - half,
                         max(xa, xb) + half, max(ya, yb) + half)]
        return [channel.wire_rect(ya, min(xa, xb) - channel.land_long // 2,
                                  max(xa, xb) + channel.land_long // 2)]

    def clear(shapes):
        return all(index.clash(rect, net, channel.spacing(rect)) is None for rect in shapes)

    sources = [(xs.index(x), ys.index(y), "Metal2") for x, y in starts]
    targets = {(xs.index(x), ys.index(y), "Metal2") for x, y in ends}
    bend, change = 2 * channel.pitch, 4 * channel.pitch
    queue = [(0, source, None) for source in sources]
    best = {(source, None): 0 for source in sources}
    back = {}
    while queue:
        cost, node, way = heapq.heappop(queue)
        if node in targets:
            break
        if cost > best.get((node, way), cost):
            continue
        column, row, layer = node
        moves = []
        if layer == "Metal2":
            moves = [(column + 1, row, "h"), (column - 1, row, "h"),
                     (column, row + 1, "v"), (column, row - 1, "v")]
        elif ys[row] in channel.tracks:
            moves = [(column + 1, row, "h"), (column - 1, row, "h")]
        for to_column, to_row, step in moves:
            if not (0 <= to_column < len(xs) and 0 <= to_row < len(ys)):
                continue
            a, b = (xs[column], ys[row]), (xs[to_column], ys[to_row])
            if not clear(wire(layer, a, b)):
                continue
            added = abs(a[0] - b[0]) + abs(a[1] - b[1]) + (bend if way and way != step else 0)
            relax(queue, best, back, cost + added, (to_column, to_row, layer), step, node, way)
        if ys[row] in channel.tracks and xs[column] in channel.metal2_tracks:
            other = "Metal1" if layer == "Metal2" else "Metal2"
            if clear(via1(channel.rules, xs[column], ys[row])):
                relax(queue, best, back, cost + change, (column, row, other), "via", node, way)
    else:
        return None
    shapes = []
    state = (node, way)
    while state in back:
        previous = back[state]
        (column, row, layer), (to_column, to_row, next_layer) = previous[0], state[0]
        if layer != next_layer:
            shapes.extend(via1(channel.rules, xs[column], ys[row]))
        else:
            shapes.extend(wire(layer, (xs[column], ys[row]), (xs[to_column], ys[to_row])))
        state = previous
    first = (xs[state[0][0]], ys[state[0][1]])
    last = (xs[node[0]], ys[node[1]])
    if not shapes:
        shapes.extend(wire("Metal2", first, first))
    return first, last, shapes


# ----------------------------------------------------------------------
# Jumpers and bridges
# ----------------------------------------------------------------------

def seats(channel, net, drawn, trunk, lowest, highest, before=0, after=0):
    """Metal2 tracks where a Via1 fits on a trunk between lowest and highest,
    or up to before and after past them, where the trunk's run-on is clear too."""
    found = []
    for x in channel.metal2_tracks:
        if not lowest - before <= x <= highest + after:
            continue
        shapes = via1(channel.rules, x, trunk.track)
        if x < lowest or x > highest:
            shapes.append(channel.wire_rect(trunk.track,
                                            min(x - channel.land_long // 2, trunk.x0),
                                            max(x + channel.land_long // 2, trunk.x1)))
        if not any(clash(rect, net, drawn, channel.spacing(rect)) for rect in shapes):
            found.append((x, trunk.track))
    return found


def bridge(drawing, grouped, net, left_end, right_end):
    """The Metal2 path between two parts of a net, seated on both parts' trunks.

    A Via1 may sit anywhere on a part's trunk from the gap out to its
    far terminal, and the trunk may run on past that terminal by a
    fixed count of Metal2 pitches.
    """
    channel, drawn = drawing.channel, drawing.drawn
    (xa, a), (xb, b) = left_end, right_end
    run = RUN_ON * channel.pitch2
    left = [t.x for t in grouped[a.net] if t.kind != "jumper"]
    right = [t.x for t in grouped[b.net] if t.kind != "jumper"]
    path = maze(channel, drawing.via_rows, net, drawn,
                seats(channel, net, drawn, a, min(left + [xa]), xa, before=run),
                seats(channel, net, drawn, b, xb, max(right + [xb]), after=run))
    if path is None:
        raise RouterError(f"the Metal2 bridge of {net} from x = {xa / 1000:.3f} to "
                          f"{xb / 1000:.3f} um finds no path clear of other Metal2")
    (xa, _), (xb, _), wires = path
    for rect in via1(channel.rules, xa, a.track) + via1(channel.rules, xb, b.track) + wires:
        drawing.add(net, rect)
    drawing.route.jumpers.append((net, xa, xb, a.track))
    a.grow(xa - channel.land_long // 2, xa + channel.land_long // 2)
    b.grow(xb - channel.land_long // 2, xb + channel.land_long // 2)


def vertical_jumper(drawing, grouped, net, x, a, b):
    """A jumper on the planned Metal2 track, or on another track between the two
    parts' nearest terminals, with the part that must reach it run on along its track."""
    channel = drawing.channel
    ends = [t.x for t in grouped[a.net] + grouped[b.net] if t.kind != "jumper"]
    left = max(value for value in ends if value < x)
    right = min(value for value in ends if value > x)
    half = channel.land_long // 2
    for place in sorted((value for value in channel.metal2_tracks if left < value < right),
                        key=lambda value: (abs(value - x), value)):
        low, high = sorted((a, b), key=lambda trunk: trunk.track)
        shapes = via1(channel.rules, place, low.track) + via1(channel.rules, place, high.track)
        shapes.append(channel.metal2_wire(place, low.track, high.track))

        # the part whose span stops short of the new place runs on to it
        runs = []
        for trunk in (a, b):
            terminals = [t.x for t in grouped[trunk.net] if t.kind != "jumper"]
            if place > max(terminals + [x]) or place < min(terminals + [x]):
                runs.append(channel.wire_rect(trunk.track, min(place, x) - half,
                                              max(place, x) + half))
        if any(clash(rect, net, drawing.drawn, channel.spacing(rect)) for rect in shapes + runs):
            continue
        for rect in shapes + runs:
            drawing.add(net, rect)
        drawing.route.jumpers.append((net, place, place, low.track))
        for trunk in (a, b):
            trunk.grow(min(place, x) - half if runs else place - half,
                       max(place, x) + half if runs else place + half)
        return
    raise RouterError(f"the Metal2 jumper of {net} at x = {x / 1000:.3f} um meets other "
                      f"Metal2 or Metal1 on every track between its parts' terminals")


def one_jumper(drawing, grouped, key, pair):
    """One jumper or bridge; a failure carries the key of what failed."""
    net, x0, _ = key
    try:
        if len(pair) != 2:
            raise RouterError(f"the Metal2 jumper of {net} at x = {x0 / 1000:.3f} um has "
                              f"{len(pair)} ends, not 2")
        (xa, a), (xb, b) = sorted(pair, key=lambda end: (end[0], end[1].track))
        if xa == xb and a.track == b.track:
            return
        if xa == xb:
            vertical_jumper(drawing, grouped, net, xa, a, b)
            return
        bridge(drawing, grouped, net, (xa, a), (xb, b))
    except RouterError as error:
        raise BridgeFailure(str(error), key) from None


def jumpers(drawing, trunks, grouped):
    """Metal2 between the two parts of each cut net, with Via1 on both trunks.

    Parts that meet at one column take a vertical wire. A bridge takes
    the path that maze() finds between Via1 seats on the two parts'
    trunks. Where a bridge finds no path, what the bridges drew is taken
    up and they are drawn again with the failed one first, up to the
    settings' count of orders; the first failure is raised when none fits.
    """
    route, drawn = drawing.route, drawing.drawn
    ends = {}
    for trunk in trunks:
        for terminal in grouped[trunk.net]:
            if terminal.kind == "jumper":
                ends.setdefault(terminal.cut_key(), []).append((terminal.x, trunk))
    keys = sorted(ends)
    first_error = None
    for _ in range(drawing.settings.bridge_orders):
        marks = (len(route.shapes), len(drawn), len(route.jumpers),
                 [(trunk.x0, trunk.x1) for trunk in trunks])
        try:
            for key in keys:
                one_jumper(drawing, grouped, key, ends[key])
            return
        except BridgeFailure as error:
            first_error = first_error or error
            del route.shapes[marks[0]:]
            del drawn[marks[1]:]
            del route.jumpers[marks[2]:]
            for trunk, (x0, x1) in zip(trunks, marks[3]):
                trunk.x0, trunk.x1 = x0, x1
            if keys[0] == error.key:
                break
            keys.remove(error.key)
            keys.insert(0, error.key)
    raise first_error


# ----------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------

def draw_piece(drawing, net, terminals):
    """A net piece wholly on Metal2: a branch's jog and Via1 at both contacts, joined
    by the path that maze() finds between them."""
    channel, drawn = drawing.channel, drawing.drawn
    net = base(net)
    ends = []
    for terminal in terminals:
        contact = Terminal(net, terminal.x, terminal.side, terminal.metal)
        found = {}
        for option in branch_options(channel, contact, channel.tracks[0]):
            if not any(clash(rect, net, drawn, channel.spacing(rect)) for rect in option.contact):
                found.setdefault((option.x, option.contact_y), option.contact)
        if not found:
            raise RouterError(f"the Metal2 piece of {net}: no Metal2 track is free at its "
                              f"{terminal.side} contact at x = {terminal.x / 1000:.3f} um")
        ends.append(found)
    path = maze(channel, drawing.via_rows, net, drawn, list(ends[0]), list(ends[1]))
    if path is None:
        xs = sorted(t.x for t in terminals)
        raise RouterError(f"the Metal2 piece of {net} from x = {xs[0] / 1000:.3f} to "
                          f"{xs[1] / 1000:.3f} um finds no path clear of other Metal2")
    first, last, wires = path
    for rect in ends[0][first] + ends[1][last] + wires:
        drawing.add(net, rect)
    drawing.route.pieces.append((net, first[0], last[0], first[1]))
