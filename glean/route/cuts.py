# ----------------------------------------------------------------------
# cuts.py    Doglegs, jumpers and Metal2 bridges and pieces
# ----------------------------------------------------------------------

from glean.route.channel import cycle, trunk_nets
from glean.route.nets import RouterError, Terminal, base, joint, part, read_as

# Metal2 pitches that a bridge or piece may span at most
LONGEST_CUT = 30

# Metal2 pitches up to which a bridge is short, and may find a path between branches
SHORT_CUT = 2

# cuts tried at each step where a channel has no assignment, and channels at most
BRANCHING = 3
CHANNELS  = 40


def split(grouped, net, x, kind):
    """The nets with net cut in two at column x.

    A dogleg cuts at a terminal column, and both parts keep the terminals
    there. A jumper cuts at a Metal2 track between two terminal columns,
    and a Metal2 wire joins the parts there.
    """
    terminals = grouped[net]
    trial = dict(grouped)
    del trial[net]
    if kind == "jumper":
        left = [t for t in terminals if t.x < x] + [joint(net, x, x)]
        right = [joint(net, x, x)] + [t for t in terminals if t.x > x]
    else:
        left = [t for t in terminals if t.x <= x]
        right = [t for t in terminals if t.x >= x]
    trial[part(net, 0)] = [t.renamed(part(net, 0)) for t in left]
    trial[part(net, 1)] = [t.renamed(part(net, 1)) for t in right]
    return trial


def contact_at(terminals, x):
    return next((t for t in sorted(terminals, key=lambda t: t.kind)
                 if t.x == x and t.kind in ("top", "bottom")), None)


def liftable(channel, terminals, left, right):
    """True where both columns hold a contact that a Metal2 branch can leave."""
    ends = [contact_at(terminals, x) for x in (left, right)]
    return all(end is not None and channel.branchable(end) for end in ends)


def lifted_piece(grouped, net, left, right):
    """The nets with net's span between two contact columns laid wholly on Metal2.

    The parts left and right of the span keep their terminals. A part
    left with one column only needs no trunk, because the Metal2 piece
    reaches its contact.
    """
    terminals = grouped[net]
    trial = dict(grouped)
    del trial[net]
    parts = [[t for t in terminals if t.x <= left], [t for t in terminals if t.x >= right]]
    for index, side in enumerate(parts):
        if len({t.x for t in side}) > 1 or any(t.kind == "gate" for t in side):
            trial[part(net, index)] = [t.renamed(part(net, index)) for t in side]
    ends = [contact_at(terminals, x) for x in (left, right)]
    trial[part(net, "m")] = [Terminal(part(net, "m"), end.x, "piece", end.metal, side=end.kind)
                             for end in ends]
    return trial


def bridged(grouped, net, x0, x1):
    """The nets with net cut between Metal2 tracks x0 and x1, its parts joined on Metal2."""
    terminals = grouped[net]
    trial = dict(grouped)
    del trial[net]
    trial[part(net, 0)] = ([t.renamed(part(net, 0)) for t in terminals if t.x < x0]
                           + [joint(part(net, 0), x0, x1)])
    trial[part(net, 1)] = ([joint(part(net, 1), x1, x0)]
                           + [t.renamed(part(net, 1)) for t in terminals if t.x > x1])
    return trial


# ----------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------

def cycle_cuts(channel, grouped, loop):
    """Cuts of the nets of a cycle, as (kind, net, where), in the order tried.

    Doglegs at the middle terminal columns come first, then a top and a
    bottom contact of one column that can branch on two Metal2 tracks,
    which frees their nets from the order between them, then Metal2
    pieces between two contacts, then jumpers at the Metal2 tracks
    between terminal columns, nearest the middle of the gap first.
    """
    found = []
    columns = {net: sorted({t.x for t in grouped[net]}) for net in loop}
    for net in loop:
        found += [("dogleg", net, x) for x in columns[net][1:-1]]
    close = channel.rules.M1_b + channel.wire
    for top in [t for net in loop for t in grouped[net] if t.kind == "top"]:
        for bottom in [t for net in loop for t in grouped[net] if t.kind == "bottom"]:
            if base(top.net) != base(bottom.net) and \
                    abs(top.x - bottom.x) < close and channel.two_branches(top, bottom):
                found.append(("two-way", top.net, (top.x, bottom.x)))
    longest = LONGEST_CUT * channel.pitch2
    for net in loop:
        found += [("piece", net, (left, right))
                  for left, right in zip(columns[net], columns[net][1:])
                  if right - left <= longest and liftable(channel, grouped[net], left, right)]
    for net in loop:
        for left, right in zip(columns[net], columns[net][1:]):
            between = sorted((x for x in channel.metal2_tracks if left < x < right),
                             key=lambda x: (abs(2 * x - left - right), x))
            found += [("jumper", net, x) for x in between]
    return found


def break_cycle(channel, grouped, loop, crossed):
    """The nets and crossed column pairs with one net of a cycle cut, where the cut
    leaves that cycle broken."""
    for kind, net, where in cycle_cuts(channel, grouped, loop):
        if kind == "two-way":
            found = cycle(channel.constraints(grouped, crossed | {where}))
            if found is None or set(found) != set(loop):
                return grouped, crossed | {where}
            continue
        if kind == "piece":
            trial = lifted_piece(grouped, net, *where)
        else:
            trial = split(grouped, net, where, kind)
        found = cycle(channel.constraints(trial, crossed))
        if found is None or {read_as(name, net) for name in found} != set(loop):
            return trial, crossed
    raise RouterError(f"constraint cycle {' > '.join(loop)}: no dogleg at a terminal "
                      f"column, no Metal2 piece between two contacts and no Metal2 jumper "
                      f"between two columns of a net in it breaks the cycle")


# ----------------------------------------------------------------------
# Metal2 cuts over a full channel
# ----------------------------------------------------------------------

def bridges(channel, grouped):
    """Cuts of nets across the widest gaps between their terminal columns, widest first.

    A bridged gap holds no Metal1 of that net. The Metal2 tracks just
    inside the gap take the parts' jumpers.
    """
    found = []
    for net, terminals in trunk_nets(grouped).items():
        columns = sorted({t.x for t in terminals})
        for left, right in zip(columns, columns[1:]):
            inner = [x for x in channel.metal2_tracks if left < x < right]
            if len(inner) >= 2:
                found.append((left - right, net, inner[0], inner[-1]))
    return [cut[1:] for cut in sorted(found)]


def metal2_cuts(channel, grouped):
    """Every Metal2 bridge over a gap and every Metal2 piece between two contacts,
    each no longer than the longest cut, because a horizontal Metal2 wire meets
    every branch that crosses its height."""
    longest = LONGEST_CUT * channel.pitch2
    found = [("bridge", net, x0, x1) for net, x0, x1 in bridges(channel, grouped)
             if x1 - x0 <= longest]
    for net, terminals in sorted(trunk_nets(grouped).items()):
        columns = sorted({t.x for t in terminals})
        found += [("piece", net, left, right) for left, right in zip(columns, columns[1:])
                  if right - left <= longest and liftable(channel, terminals, left, right)]
    return found


def apply_cut(grouped, kind, net, left, right):
    if kind == "bridge":
        return bridged(grouped, net, left, right)
    return lifted_piece(grouped, net, left, right)


def overflow(channel, grouped):
    """Largest and summed excess of overlapping trunks, grown by half the Metal1
    spacing at each end, over the tracks free where they overlap."""
    half = channel.space1 // 2
    spans = [(left - half, right + half) for left, right in
             (channel.extent(terminals) for terminals in trunk_nets(grouped).values())]
    excess = []
    for point in sorted({end for span in spans for end in span}):
        count = sum(1 for left, right in spans if left <= point < right)
        excess.append(count - len(channel.free_tracks(point)))
    return max(excess, default=0), sum(value for value in excess if value > 0)


def stacked(channel, grouped):
    """How many Metal2 cuts longer than a few pitches overlap at the worst column,
    past the lanes: a long horizontal Metal2 wire meets every branch in its way,
    so past the lanes it rarely finds a path."""
    spans = {t.cut_key() for terminals in grouped.values() for t in terminals
             if t.kind == "jumper" and abs(t.x - t.partner) > SHORT_CUT * channel.pitch2}
    points = {x for _, a, b in spans for x in (a, b)}
    worst = max((sum(1 for _, a, b in spans if a <= x <= b) for x in points), default=0)
    return max(worst - len(channel.lanes), 0)
