# ----------------------------------------------------------------------
# assign.py    Track assignment search over a channel and its cuts
# ----------------------------------------------------------------------

import itertools

from glean.route.channel import cycle, trunk_nets
from glean.route.cuts import (BRANCHING, CHANNELS, apply_cut, metal2_cuts, overflow,
                              stacked)
from glean.route.nets import RouterError, base


def allowed(channel, terminals):
    """The tracks a net may take: at every gate, one where its pad fits."""
    tracks = list(channel.tracks)
    for terminal in terminals:
        if terminal.kind == "gate":
            low, high = terminal.pad_range
            tracks = [y for y in tracks if low <= y <= high]
    return tracks


def assignments(channel, settings, grouped, edges, learned=()):
    """Track assignments that keep overlapping nets apart and meet every constraint.

    A depth-first search takes the nets in order of their left column and
    tries each net's tracks from the top down, so its first assignment is
    the left-edge one where the constraints allow. A net is given a track
    only while every net still to come keeps a track it can take.
    """
    grouped = trunk_nets(grouped)
    spans = {net: (min(t.x for t in terminals), max(t.x for t in terminals))
             for net, terminals in grouped.items()}
    nets = sorted(grouped, key=lambda net: (spans[net][0], net))
    domains = {net: [y for y in reversed(allowed(channel, grouped[net]))
                     if not channel.blocked(net, y, *spans[net])] for net in nets}
    reach = {net: channel.extent(terminals) for net, terminals in grouped.items()}
    apart = {net: [] for net in nets}
    for first, second in itertools.combinations(nets, 2):
        (left0, right0), (left1, right1) = reach[first], reach[second]
        if left0 < right1 + channel.space1 and left1 < right0 + channel.space1 \
                and base(first) != base(second):
            apart[first].append(second)
            apart[second].append(first)
    for kind, first, second in learned:
        if kind == "apart" and first in apart and second in apart:
            apart[first].append(second)
            apart[second].append(first)
    edges = list(edges) + [(upper, lower, 1) for kind, upper, lower in learned
                           if kind == "above"]
    edges = [edge for edge in edges if edge[0] in apart and edge[1] in apart]
    above = {net: [] for net in nets}
    below = {net: [] for net in nets}
    for upper, lower, gap in edges:
        above[lower].append((upper, gap * channel.pitch))
        below[upper].append((lower, gap * channel.pitch))
    placed = {}
    steps = [0]

    def fits(net, y):
        return (all(placed.get(other) != y for other in apart[net])
                and all(placed[upper] - y >= gap for upper, gap in above[net] if upper in placed)
                and all(y - placed[lower] >= gap for lower, gap in below[net] if lower in placed))

    def search(index):
        if index == len(nets):
            yield dict(placed)
            return
        net = nets[index]
        for y in domains[net]:
            steps[0] += 1
            if steps[0] > settings.steps:
                raise RouterError(f"track assignment stopped after {settings.steps} search steps")
            if not fits(net, y):
                continue
            placed[net] = y
            if all(any(fits(other, value) for value in domains[other])
                   for other in nets[index + 1:]):
                yield from search(index + 1)
            del placed[net]

    found = False
    for assignment in search(0):
        found = True
        yield assignment
    if not found:
        empty = [net for net in nets if not domains[net]]
        raise RouterError(f"no track assignment meets every constraint"
                          + (f"; no track is open to {', '.join(empty)}" if empty else ""))


def crossings(channel, grouped, placed):
    """Contacts whose stub would cross another net's trunk, each needing a branch."""
    count = 0
    for net, terminals in grouped.items():
        if net not in placed:
            continue
        for terminal in terminals:
            if terminal.kind not in ("top", "bottom"):
                continue
            sign = 1 if terminal.kind == "top" else -1
            if any(other in placed and base(other) != base(net)
                   and sign * (placed[other] - placed[net]) > 0
                   and channel.covers(others, terminal.x)
                   for other, others in grouped.items()):
                count += 1
    return count


def plans(channel, settings, grouped, edges, columns, crossed, learned=()):
    """Channels and their track assignments, the channel as given first.

    Where the channel is over capacity or has no assignment, and the
    settings allow cuts, nets are cut one at a time, up to that count: a
    Metal2 bridge over a gap between a net's columns, or a Metal2 piece
    between two of its contacts. The cuts that leave the least overflow
    of trunks over free tracks, then the fewest long bridges stacked past
    the lanes, then the shortest spans, are tried first, a fixed number of
    them at each step and a fixed number of channels in all. Within a
    channel the first assignments of the sample are drawn in order of the
    contacts whose stub crosses another trunk, fewest first.
    """
    found = []
    reasons = []
    visits = [0]

    def explore(nets, edges, depth):
        visits[0] += 1
        if visits[0] > CHANNELS:
            return
        try:
            channel.check_density(channel.trunks(nets), columns)
            found_assignments = assignments(channel, settings, nets, edges, learned)
            first = next(found_assignments)
        except (RouterError, StopIteration) as error:
            if isinstance(error, RouterError) and not str(error).startswith(
                    ("no track assignment", "channel over capacity")):
                raise
            reasons.append(str(error) or "no track assignment meets every constraint")
            if depth == settings.cuts:
                return
            options = []
            for kind, net, left, right in metal2_cuts(channel, nets):
                trial = apply_cut(nets, kind, net, left, right)
                options.append((overflow(channel, trial), stacked(channel, trial), right - left,
                                kind, net, left, trial))
            options.sort(key=lambda option: option[:6])
            tried = 0
            for *_, trial in options:
                trial_edges = channel.constraints(trial, crossed)
                if cycle(trial_edges):
                    continue
                yield from explore(trial, trial_edges, depth + 1)
                tried += 1
                if tried == BRANCHING:
                    break
            return
        found.append(nets)
        sample = [first] + list(itertools.islice(found_assignments, settings.sample - 1))
        sample.sort(key=lambda placed: crossings(channel, nets, placed))
        for placed in sample:
            yield nets, placed
        for placed in found_assignments:
            yield nets, placed

    yield from explore(grouped, list(edges), 0)
    if not found:
        raise RouterError(reasons[0] if not settings.cuts else
                          f"{reasons[0]}; no Metal2 bridges and pieces, up to "
                          f"{settings.cuts}, helped")
