# ----------------------------------------------------------------------
# router.py    Channel router for one row cell
# ----------------------------------------------------------------------

import heapq
import itertools
import math

from glean.primitives import Rect


class RouterError(ValueError):
    """A channel that cannot be routed as asked."""


class Conflict(RouterError):
    """A connection that one track assignment cannot draw, with what it teaches.

    learned holds ("apart", a, b) where two trunks on one track come too
    close, and ("above", upper, lower) where a stub crosses a trunk.
    """

    def __init__(self, message, learned, count=1):
        super().__init__(message)
        self.learned = learned
        self.count = count


class Terminal:
    """One connection point of a net in the channel.

    kind is "top" or "bottom" for a source or drain contact at the outer
    end of a P or N diffusion, whose Metal1 is given, "gate" for a poly
    column whose contact pad the router places, "jumper" for the end of a
    net part where a Metal2 wire joins it to the net's other part, or
    "lift" for a contact of a net piece laid wholly on Metal2, with half
    naming the contact's row. half names the part of the
    gate column ("shared", "p" or "n"), and pad_range the lowest and highest
    pad centre that keeps the gate contact clear of every Activ. line gives
    the poly column's left and right x and the y that a half gate's poly
    must reach from its pad.
    """

    def __init__(self, net, x, kind, metal=None, half="shared", pad_range=None, line=None):
        if kind not in ("top", "bottom", "gate", "jumper", "lift"):
            raise RouterError(f"terminal of {net}: kind must be top, bottom, gate, jumper or "
                              f"lift, not {kind}")
        if kind == "gate" and pad_range is None:
            raise RouterError(f"gate terminal of {net} at x = {x / 1000:.3f} um has no pad range")
        if kind in ("top", "bottom", "lift") and metal is None:
            raise RouterError(f"{kind} terminal of {net} at x = {x / 1000:.3f} um has no Metal1")
        self.net, self.x, self.kind = net, x, kind
        self.metal, self.half, self.pad_range = metal, half, pad_range
        self.line = line
        self.partner = x

    def __repr__(self):
        return f"Terminal({self.net}, {self.x}, {self.kind})"


class Trunk:
    """A net's horizontal wire on one Metal1 track.

    left and right are the outermost terminal columns, x0 and x1 the drawn
    ends, which grow as stubs, pads, branches and access points join.
    """

    def __init__(self, net, terminals, half):
        self.net = net
        xs = [terminal.x for terminal in terminals]
        self.left, self.right = min(xs), max(xs)
        fixed = [terminal.x for terminal in terminals if terminal.kind != "gate"] or [xs[0]]
        self.x0, self.x1 = min(fixed) - half, max(fixed) + half
        self.gate_ends = (any(t.x == self.left and t.kind == "gate" for t in terminals),
                          any(t.x == self.right and t.kind == "gate" for t in terminals))
        self.track = None

    def grow(self, x0, x1):
        self.x0, self.x1 = min(self.x0, x0), max(self.x1, x1)


class Route:
    """What the router drew: shapes with their nets, and the figures it reports."""

    def __init__(self):
        self.shapes = []
        self.trunks = []
        self.pads = {}
        self.access = {}
        self.branches = []
        self.jumpers = []
        self.pieces = []
        self.failures = []
        self.straps = set()
        self.density = []
        self.tries = 0

    def add(self, net, rect):
        self.shapes.append((net, rect))

    def layer(self, name):
        return [(net, rect) for net, rect in self.shapes if rect.layer == name]

    def strapped(self, net):
        """True where the net is a strap and no trunk."""
        return net in self.straps


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def distance(a, b):
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return math.hypot(dx, dy)


def clash(rect, net, shapes, space):
    """The first shape of another net on rect's layer closer than space."""
    layer, x0, y0, x1, y1 = rect.layer, rect.x0, rect.y0, rect.x1, rect.y1
    for other_net, other in shapes:
        if other.layer != layer or other_net == net:
            continue
        dx = max(other.x0 - x1, x0 - other.x1, 0)
        if dx >= space:
            continue
        dy = max(other.y0 - y1, y0 - other.y1, 0)
        if dy < space and dx * dx + dy * dy < space * space:
            return other_net, other
    return None


class Index:
    """Shapes binned along x, so that a clash test reads only the bins near a rectangle."""

    BIN = 1000

    def __init__(self, shapes, reach):
        self.reach = reach
        self.bins = {}
        for net, rect in shapes:
            for key in range(rect.x0 // self.BIN, rect.x1 // self.BIN + 1):
                self.bins.setdefault((rect.layer, key), []).append((net, rect))

    def clash(self, rect, net, space):
        """As clash(), for a space no larger than the index's reach."""
        if space > self.reach:
            raise ValueError(f"a spacing of {space} nm exceeds the index's reach of {self.reach} nm")
        for key in range((rect.x0 - space) // self.BIN, (rect.x1 + space) // self.BIN + 1):
            found = clash(rect, net, self.bins.get((rect.layer, key), ()), space)
            if found is not None:
                return found
        return None


def pieces(rects):
    """Connected groups of touching or overlapping rectangles."""
    groups = []
    for rect in rects:
        joined = [group for group in groups
                  if any(distance(rect, other) == 0 for other in group)]
        merged = [rect]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return groups


def union_area(rects):
    """Area of a union of rectangles, by the sweep over distinct x."""
    xs = sorted({value for rect in rects for value in (rect.x0, rect.x1)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((rect.y0, rect.y1) for rect in rects if rect.x0 <= left and rect.x1 >= right)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        total += covered * (right - left)
    return total


# ----------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------

class Router:
    """Left-edge channel router with a vertical constraint graph.

    Trunks lie on Metal1 tracks. A contact reaches its trunk by a Metal1
    stub where the stub crosses no other net, and otherwise by a Metal2
    branch on the nearest free Metal2 track, reached by a short Metal1 jog
    and joined by Via1 at both ends. A gate's pad sits on its net's trunk.
    """

    def __init__(self, rules, tracks, metal2_tracks, obstacles=(), pin_nets=(), tries=720,
                 steps=200000, bridge_tries=0, sample=1, lanes=()):
        self.rules = rules
        self.lanes = sorted(lanes)
        self.bridge_tries = bridge_tries
        self.tolerant = False
        self.fewest = None
        self.sample = sample
        self.tries = tries
        self.steps = steps
        self.tracks = sorted(tracks)
        self.metal2_tracks = sorted(metal2_tracks)
        self.obstacles = list(obstacles)
        self.pin_nets = list(pin_nets)
        self.pitch = self.tracks[1] - self.tracks[0] if len(self.tracks) > 1 else 0
        self.pitch2 = (self.metal2_tracks[1] - self.metal2_tracks[0]
                       if len(self.metal2_tracks) > 1 else 0)

        # trunks as tall as a Via1 landing, so landings and pads add no notch
        self.wire = rules.via1_metal1[1]
        self.space1 = rules.M1_b
        self.space2 = rules.Mn_b
        self.space_via = rules.V1_b
        self.land_long, self.land_short = rules.via1_metal1
        self.cap_long, self.cap_short = rules.via1_metal2
        self.reach = rules.via1_metal1[0] // 2
        self.poly_pad = rules.gate_pad
        self.jog = self.land_long // 2 + rules.M1_a
        self.shift = self.poly_pad // 2 + rules.Gat_a // 2 - rules.grid * 3
        self.reachable = {}
        self.crossed = set()
        self.via_rows = []
        self.free_at = {}
        self.prepared = None

    # ------------------------------------------------------------------
    # Spans, blockage and density
    # ------------------------------------------------------------------

    def nets(self, terminals):
        grouped = {}
        for terminal in terminals:
            grouped.setdefault(terminal.net, []).append(terminal)
        return grouped

    def trunk_rect(self, y, left, right):
        half = self.wire // 2
        return Rect("Metal1", left - self.reach, y - half, right + self.reach, y + half)

    def wire_rect(self, y, x0, x1):
        half = self.wire // 2
        return Rect("Metal1", x0, y - half, x1, y + half)

    def blocked(self, net, y, left, right):
        """True where a foreign obstacle lies within Metal1 spacing of the trunk."""
        return clash(self.trunk_rect(y, left, right), net, self.obstacles, self.space1) is not None

    def free_tracks(self, x):
        """Tracks at column x that no obstacle blocks for any net."""
        if x not in self.free_at:
            self.free_at[x] = self.find_free(x)
        return self.free_at[x]

    def find_free(self, x):
        free = []
        for y in self.tracks:
            probe = self.trunk_rect(y, x, x)
            if not any(distance(probe, rect) < self.space1
                       for _, rect in self.obstacles if rect.layer == "Metal1"):
                free.append(y)
        return free

    def density_table(self, terminals):
        """Each terminal column's crossing nets and free tracks, without routing."""
        grouped = self.nets(terminals)
        trunks = [Trunk(net, ts, self.rules.M1_a // 2) for net, ts in sorted(grouped.items())
                  if not self.strapped(net, ts, grouped)]
        return self.table(trunks, [t.x for t in terminals if t.net in grouped])

    def strapped(self, net, terminals, grouped=None):
        """A net on one column with no gate takes a strap and no trunk.

        A pin net does so only where no other net's trunk comes near its
        column, so that its strap can carry the access point.
        """
        if len({t.x for t in terminals}) != 1 or any(t.kind == "gate" for t in terminals):
            return False
        if net not in self.pin_nets:
            return True
        return grouped is not None and not any(
            self.covers(ts, terminals[0].x) for other, ts in grouped.items()
            if other != net and not self.strapped(other, ts))

    def table(self, trunks, columns):
        table = []
        for x in sorted(set(columns)):
            crossing = sorted(trunk.net for trunk in trunks if trunk.left <= x <= trunk.right)
            free = self.free_tracks(x)

            # a net may still take a track that only its own contact blocks
            owners = {net for net in crossing for y in self.tracks
                      if y not in free and self.blocked_only_by(self.base(net), y, x)}
            table.append((x, crossing, len(free) + len(owners)))
        return table

    def check_density(self, trunks, columns):
        """Each column's trunk count against its free tracks, before any shape is drawn."""
        table = self.table(trunks, columns)
        over = [(len(crossing) - capacity, -x, x, crossing, capacity)
                for x, crossing, capacity in table if len(crossing) > capacity]
        if over:
            _, _, x, crossing, capacity = max(over)
            raise RouterError(f"channel over capacity at column x = {x / 1000:.3f} um: "
                              f"{len(crossing)} trunks ({', '.join(crossing)}) and "
                              f"{capacity} free tracks")
        return table

    def blocked_only_by(self, net, y, x):
        probe = self.trunk_rect(y, x, x)
        near = [other for other, rect in self.obstacles
                if rect.layer == "Metal1" and distance(probe, rect) < self.space1]
        return bool(near) and all(other == net for other in near)

    # ------------------------------------------------------------------
    # Vertical constraints
    # ------------------------------------------------------------------

    def constraints(self, grouped):
        """Edges (upper, lower, least track distance) of the vertical constraint graph."""
        edges = []
        close = self.rules.M1_b + self.wire
        gate_gap = -(-(self.poly_pad + self.rules.Gat_b) // self.pitch) if self.pitch else 1
        tops = [t for ts in grouped.values() for t in ts if t.kind == "top"]
        bottoms = [t for ts in grouped.values() for t in ts if t.kind == "bottom"]
        for top in tops:
            for bottom in bottoms:
                if self.base(top.net) != self.base(bottom.net) and abs(top.x - bottom.x) < close \
                        and (top.x, bottom.x) not in self.crossed:
                    edges.append((top.net, bottom.net, 1))

        # a contact with no Metal2 track in reach sees no trunk between it and its own
        for terminal in tops + bottoms:
            if self.branchable(terminal):
                continue
            for net, ts in self.channel_nets(grouped).items():
                if self.base(net) == self.base(terminal.net) or not self.covers(ts, terminal.x):
                    continue
                if terminal.kind == "top":
                    edges.append((terminal.net, net, 1))
                else:
                    edges.append((net, terminal.net, 1))
        halves = {}
        for ts in grouped.values():
            for terminal in ts:
                if terminal.kind == "gate" and terminal.half in ("p", "n"):
                    halves.setdefault(terminal.x, {})[terminal.half] = terminal.net
        for x, pair in sorted(halves.items()):
            if "p" in pair and "n" in pair and pair["p"] != pair["n"]:
                edges.append((pair["p"], pair["n"], gate_gap))
        return edges

    def branch_tracks(self, terminal):
        """Metal2 tracks on which a branch can leave the contact clear of the fixed shapes."""
        key = (terminal.x, terminal.kind, terminal.metal.x0, terminal.metal.y0,
               terminal.metal.x1, terminal.metal.y1)
        if key not in self.reachable:
            net = self.base(terminal.net)
            found = []
            for x, shapes in self.branch_options(net, terminal, self.tracks[0]):
                near = [rect for rect in shapes[:-4] if rect.layer == "Metal1"]
                if x not in found and \
                        not any(clash(rect, net, self.obstacles, self.space1) for rect in near):
                    found.append(x)
            self.reachable[key] = sorted(found)
        return self.reachable[key]

    def branchable(self, terminal):
        """True where a Metal2 branch can leave the contact clear of the fixed shapes."""
        return bool(self.branch_tracks(terminal))

    def two_branches(self, top, bottom):
        """True where a top and a bottom contact can branch on two different tracks."""
        return any(x != other for x in self.branch_tracks(top)
                   for other in self.branch_tracks(bottom))

    def covers(self, terminals, x):
        """True where a trunk over these terminals comes within Metal1 spacing of a stub at x."""
        half = self.rules.M1_a // 2
        left = min(t.x for t in terminals)
        right = max(t.x for t in terminals)
        margin = 2 * half + self.space1
        pull_left = self.shift if any(t.x == left and t.kind == "gate" for t in terminals) else 0
        pull_right = self.shift if any(t.x == right and t.kind == "gate" for t in terminals) else 0
        return left - margin + pull_left < x < right + margin - pull_right

    @staticmethod
    def cycle(edges):
        """A list of nets that form a cycle in the constraint graph, or None."""
        graph = {}
        for upper, lower, *_ in edges:
            graph.setdefault(upper, set()).add(lower)
        state = {}
        path = []

        def visit(node):
            state[node] = 1
            path.append(node)
            for nxt in sorted(graph.get(node, ())):
                if state.get(nxt) == 1:
                    return path[path.index(nxt):]
                if state.get(nxt) is None:
                    found = visit(nxt)
                    if found:
                        return found
            path.pop()
            state[node] = 2
            return None

        for node in sorted(graph):
            if state.get(node) is None:
                found = visit(node)
                if found:
                    return found
        return None

    # ------------------------------------------------------------------
    # Track assignment
    # ------------------------------------------------------------------

    def allowed(self, terminals):
        tracks = list(self.tracks)
        for terminal in terminals:
            if terminal.kind == "gate":
                low, high = terminal.pad_range
                tracks = [y for y in tracks if low <= y <= high]
        return tracks

    def extent(self, terminals):
        """A trunk's least drawn ends: a stub's half width at a contact, a pad's half
        length at a gate and a landing's half length at a jumper."""
        half = {"top": self.rules.M1_a // 2, "bottom": self.rules.M1_a // 2,
                "gate": self.rules.Cnt_a // 2 + self.rules.M1_c1, "jumper": self.land_long // 2}
        left = min(terminals, key=lambda t: (t.x, -half[t.kind]))
        right = max(terminals, key=lambda t: (t.x, half[t.kind]))
        return left.x - half[left.kind], right.x + half[right.kind]

    def assignments(self, grouped, edges, learned=()):
        """Track assignments that keep overlapping nets apart and meet every constraint.

        A depth-first search takes the nets in order of their left column and
        tries each net's tracks from the top down, so its first assignment is
        the left-edge one where the constraints allow. A net is given a track
        only while every net still to come keeps a track it can take.
        """
        grouped = self.channel_nets(grouped)
        spans = {net: (min(t.x for t in ts), max(t.x for t in ts)) for net, ts in grouped.items()}
        nets = sorted(grouped, key=lambda net: (spans[net][0], net))
        domains = {net: [y for y in reversed(self.allowed(grouped[net]))
                         if not self.blocked(net, y, *spans[net])] for net in nets}
        reach = {net: self.extent(ts) for net, ts in grouped.items()}
        apart = {net: [] for net in nets}
        for first, second in itertools.combinations(nets, 2):
            (l0, r0), (l1, r1) = reach[first], reach[second]
            if l0 < r1 + self.space1 and l1 < r0 + self.space1 \
                    and self.base(first) != self.base(second):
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
            above[lower].append((upper, gap * self.pitch))
            below[upper].append((lower, gap * self.pitch))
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
                if steps[0] > self.steps:
                    raise RouterError(f"track assignment stopped after {self.steps} search steps")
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

    def split(self, grouped, net, x, jumper):
        """The nets with net cut in two at column x.

        A dogleg cuts at a terminal column, and both parts keep the
        terminals there. A jumper cuts at a Metal2 track between two
        terminal columns, and a Metal2 wire joins the parts there.
        """
        terminals = grouped[net]
        trial = dict(grouped)
        del trial[net]
        if jumper:
            left = [t for t in terminals if t.x < x] + [self.joint(net, x, x)]
            right = [self.joint(net, x, x)] + [t for t in terminals if t.x > x]
        else:
            left = [t for t in terminals if t.x <= x]
            right = [t for t in terminals if t.x >= x]
        trial[f"{net}~0"] = [self.renamed(t, f"{net}~0") for t in left]
        trial[f"{net}~1"] = [self.renamed(t, f"{net}~1") for t in right]
        return trial

    def break_cycle(self, grouped, loop):
        """Cut one net of a cycle where the cut leaves that cycle broken.

        Doglegs at the middle terminal columns are tried first, then a top
        and a bottom contact of one column that can branch on two Metal2
        tracks, which frees their nets from the order between them, then
        Metal2 pieces between two contacts, then jumpers at the Metal2
        tracks between terminal columns, nearest the middle of the gap
        first.
        """
        cuts = []
        for net in loop:
            columns = sorted({t.x for t in grouped[net]})
            cuts += [(net, x, False) for x in columns[1:-1]]
        close = self.rules.M1_b + self.wire
        for top in [t for net in loop for t in grouped[net] if t.kind == "top"]:
            for bottom in [t for net in loop for t in grouped[net] if t.kind == "bottom"]:
                if self.base(top.net) != self.base(bottom.net) and \
                        abs(top.x - bottom.x) < close and self.two_branches(top, bottom):
                    cuts.append((top.net, (top.x, bottom.x), "cross"))
        for net in loop:
            columns = sorted({t.x for t in grouped[net]})
            longest = self.LONGEST_CUT * self.pitch2
            cuts += [(net, (left, right), "lift") for left, right in zip(columns, columns[1:])
                     if right - left <= longest and self.liftable(grouped[net], left, right)]
        for net in loop:
            columns = sorted({t.x for t in grouped[net]})
            for left, right in zip(columns, columns[1:]):
                between = sorted((x for x in self.metal2_tracks if left < x < right),
                                 key=lambda x: (abs(2 * x - left - right), x))
                cuts += [(net, x, True) for x in between]
        for net, x, jumper in cuts:
            if jumper == "cross":
                self.crossed.add(x)
                found = self.cycle(self.constraints(grouped))
                if found is None or set(found) != set(loop):
                    return net, x, jumper
                self.crossed.discard(x)
                continue
            if jumper == "lift":
                trial = self.lifted_piece(grouped, net, *x)
            else:
                trial = self.split(grouped, net, x, jumper)
            found = self.cycle(self.constraints(trial))
            if found is None or {self.base_of(name, net) for name in found} != set(loop):
                grouped.clear()
                grouped.update(trial)
                return net, x, jumper
        raise RouterError(f"constraint cycle {' > '.join(loop)}: no dogleg at a terminal "
                          f"column, no Metal2 piece between two contacts and no Metal2 jumper "
                          f"between two columns of a net in it breaks the cycle")

    @staticmethod
    def contact_at(terminals, x):
        return next((t for t in sorted(terminals, key=lambda t: t.kind)
                     if t.x == x and t.kind in ("top", "bottom")), None)

    def liftable(self, terminals, left, right):
        """True where both columns hold a contact that a Metal2 branch can leave."""
        ends = [self.contact_at(terminals, x) for x in (left, right)]
        return all(end is not None and self.branchable(end) for end in ends)

    def lifted_piece(self, grouped, net, left, right):
        """The nets with net's span between two contact columns laid wholly on Metal2.

        The parts left and right of the span keep their terminals. A part
        left with one column only needs no trunk, because the Metal2 piece
        reaches its contact.
        """
        terminals = grouped[net]
        trial = dict(grouped)
        del trial[net]
        parts = [[t for t in terminals if t.x <= left], [t for t in terminals if t.x >= right]]
        for index, part in enumerate(parts):
            if len({t.x for t in part}) > 1 or any(t.kind == "gate" for t in part):
                trial[f"{net}~{index}"] = [self.renamed(t, f"{net}~{index}") for t in part]
        ends = [self.contact_at(terminals, x) for x in (left, right)]
        trial[f"{net}~m"] = [Terminal(f"{net}~m", end.x, "lift", end.metal, end.kind)
                             for end in ends]
        return trial

    @staticmethod
    def channel_nets(grouped):
        """The nets that take a trunk, without the pieces laid on Metal2."""
        return {net: ts for net, ts in grouped.items() if any(t.kind != "lift" for t in ts)}

    @staticmethod
    def base_of(name, net):
        """name with the parts of net read as net."""
        return net if name.startswith(f"{net}~") else name

    @staticmethod
    def renamed(terminal, net):
        copy = Terminal(net, terminal.x, terminal.kind, terminal.metal, terminal.half,
                        terminal.pad_range, terminal.line)
        copy.partner = terminal.partner
        return copy

    @staticmethod
    def joint(net, x, partner):
        """A jumper terminal at x whose Metal2 leads to the other part's jumper at partner."""
        terminal = Terminal(net, x, "jumper")
        terminal.partner = partner
        return terminal

    def bridged(self, grouped, net, x0, x1):
        """The nets with net cut between Metal2 tracks x0 and x1, its parts joined on Metal2."""
        terminals = grouped[net]
        trial = dict(grouped)
        del trial[net]
        trial[f"{net}~0"] = ([self.renamed(t, f"{net}~0") for t in terminals if t.x < x0]
                             + [self.joint(f"{net}~0", x0, x1)])
        trial[f"{net}~1"] = ([self.joint(f"{net}~1", x1, x0)]
                             + [self.renamed(t, f"{net}~1") for t in terminals if t.x > x1])
        return trial

    def bridges(self, grouped):
        """Cuts of nets across the widest gaps between their terminal columns, widest first.

        A bridged gap holds no Metal1 of that net. The Metal2 tracks just
        inside the gap take the parts' jumpers.
        """
        cuts = []
        for net, terminals in self.channel_nets(grouped).items():
            columns = sorted({t.x for t in terminals})
            for left, right in zip(columns, columns[1:]):
                inner = [x for x in self.metal2_tracks if left < x < right]
                if len(inner) >= 2:
                    cuts.append((left - right, net, inner[0], inner[-1]))
        return [cut[1:] for cut in sorted(cuts)]

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def prepare(self, terminals):
        """The channel's nets, straps, constraint edges and columns, with cycles broken."""
        grouped = self.nets(terminals)

        # the heights of the contacts' Via1 rows, where a horizontal Metal2 wire meets
        # only the branches of that row
        self.via_rows = sorted({self.via_row(t, along) for t in terminals
                                if t.kind in ("top", "bottom") for along in ("x", "y")})

        # single-column nets take a strap and no trunk
        straps = {net: ts for net, ts in grouped.items() if self.strapped(net, ts, grouped)}
        for net in straps:
            del grouped[net]
        columns = [t.x for t in terminals if t.net in grouped or t.net in straps]

        # doglegs, Metal2 pieces and jumpers break cycles, one net of a cycle at a time
        edges = self.constraints(grouped)
        for _ in range(2 * len(terminals)):
            loop = self.cycle(edges)
            if loop is None:
                break
            self.break_cycle(grouped, loop)
            edges = self.constraints(grouped)
        if self.cycle(edges):
            raise RouterError("constraint cycles remain after every dogleg")
        self.prepared = (grouped, straps, edges, columns)
        return self.prepared

    def route(self, terminals):
        """Route every signal net and return the Route, or raise RouterError."""
        grouped, straps, edges, columns = self.prepare(terminals)

        # the left-edge assignment first, then the search's next ones, up to a fixed count
        # a draw that fails on a stub teaches the assignment, which then starts again
        failures, learned = [], []
        current = self.plans(grouped, edges, columns, learned)
        while len(failures) < self.tries:
            try:
                plan, placed = next(current)
            except StopIteration:
                break
            except RouterError:
                if not failures:
                    raise
                break
            try:
                route = self.draw(plan, straps, placed)
            except Conflict as conflict:
                failures.append(str(conflict))
                self.fewest = min(conflict.count, self.fewest or conflict.count)

                # the lesson is kept only where some assignment still obeys it
                new = [item for item in conflict.learned if item not in learned]
                if new:
                    taught = self.plans(grouped, edges, columns, learned + new)
                    try:
                        first = next(taught)
                    except (StopIteration, RouterError):
                        continue
                    learned += new
                    current = itertools.chain([first], taught)
                continue
            except RouterError as error:
                failures.append(str(error))
                continue
            route.density = self.table(self.trunks(plan), columns)
            route.tries = len(failures) + 1
            return route
        reasons = sorted(set(failures), key=failures.index)
        raise RouterError(f"no route in {len(failures)} track assignments, for {len(reasons)} "
                          f"reasons; the first failed with: {failures[0]}"
                          + "".join(f"\n  also: {reason}" for reason in reasons[1:4]))

    def crossings(self, grouped, placed):
        """Contacts whose stub would cross another net's trunk, each needing a branch."""
        count = 0
        for net, terminals in grouped.items():
            if net not in placed:
                continue
            for terminal in terminals:
                if terminal.kind not in ("top", "bottom"):
                    continue
                sign = 1 if terminal.kind == "top" else -1
                if any(other in placed and self.base(other) != self.base(net)
                       and sign * (placed[other] - placed[net]) > 0
                       and self.covers(ts, terminal.x)
                       for other, ts in grouped.items()):
                    count += 1
        return count

    def trunks(self, grouped):
        return [Trunk(net, ts, self.rules.M1_a // 2)
                for net, ts in sorted(self.channel_nets(grouped).items())]

    def overflow(self, grouped):
        """Largest and summed excess of overlapping trunks, grown by half the Metal1
        spacing at each end, over the tracks free where they overlap."""
        half = self.space1 // 2
        spans = [(left - half, right + half) for left, right in
                 (self.extent(ts) for ts in self.channel_nets(grouped).values())]
        excess = []
        for point in sorted({end for span in spans for end in span}):
            count = sum(1 for left, right in spans if left <= point < right)
            excess.append(count - len(self.free_tracks(point)))
        return max(excess, default=0), sum(value for value in excess if value > 0)

    def cuts(self, grouped):
        """Every Metal2 bridge over a gap and every Metal2 piece between two contacts,
        each no longer than the longest cut, because a horizontal Metal2 wire meets
        every branch that crosses its height."""
        channel = self.channel_nets(grouped)
        longest = self.LONGEST_CUT * self.pitch2
        found = [("bridge", net, x0, x1) for net, x0, x1 in self.bridges(grouped)
                 if x1 - x0 <= longest]
        for net, terminals in sorted(channel.items()):
            columns = sorted({t.x for t in terminals})
            found += [("piece", net, left, right) for left, right in zip(columns, columns[1:])
                      if right - left <= longest and self.liftable(terminals, left, right)]
        return found

    def cut(self, grouped, kind, net, left, right):
        if kind == "bridge":
            return self.bridged(grouped, net, left, right)
        return self.lifted_piece(grouped, net, left, right)

    def plans(self, grouped, edges, columns, learned=()):
        """Channels and their track assignments, the channel as given first.

        Where the channel is over capacity or has no assignment, and the
        cell allows it, nets are cut one at a time, up to a fixed count: a
        Metal2 bridge over a gap between a net's columns, or a Metal2 piece
        between two of its contacts. The cuts that leave the least overflow
        of trunks over free tracks, then the shortest spans, are tried first,
        a fixed number of them at each step and a fixed number of channels
        in all. Within a channel the assignments
        with the fewest contacts whose stub crosses another trunk come first.
        """
        found = []
        reasons = []
        visits = [0]

        def explore(channel, edges, depth):
            visits[0] += 1
            if visits[0] > self.CHANNELS:
                return
            try:
                self.check_density(self.trunks(channel), columns)
                assignments = self.assignments(channel, edges, learned)
                first = next(assignments)
            except (RouterError, StopIteration) as error:
                if isinstance(error, RouterError) and not str(error).startswith(
                        ("no track assignment", "channel over capacity")):
                    raise
                reasons.append(str(error) or "no track assignment meets every constraint")
                if depth == self.bridge_tries:
                    return
                options = []
                for kind, net, left, right in self.cuts(channel):
                    trial = self.cut(channel, kind, net, left, right)
                    options.append((self.overflow(trial), self.stacked(trial), right - left,
                                    kind, net, left, trial))
                options.sort(key=lambda option: option[:6])
                tried = 0
                for *_, trial in options:
                    trial_edges = self.constraints(trial)
                    if self.cycle(trial_edges):
                        continue
                    yield from explore(trial, trial_edges, depth + 1)
                    tried += 1
                    if tried == self.BRANCHING:
                        break
                return
            found.append(channel)
            sample = [first] + list(itertools.islice(assignments, self.sample - 1))
            sample.sort(key=lambda placed: self.crossings(channel, placed))
            for placed in sample:
                yield channel, placed
            for placed in assignments:
                yield channel, placed

        yield from explore(grouped, list(edges), 0)
        if not found:
            raise RouterError(reasons[0] if not self.bridge_tries else
                              f"{reasons[0]}; no Metal2 bridges and pieces, up to "
                              f"{self.bridge_tries}, helped")

    @classmethod
    def jumper_key(cls, net, terminal):
        """The net and the span of the Metal2 cut that a jumper terminal belongs to."""
        return (cls.base(net), min(terminal.x, terminal.partner), max(terminal.x, terminal.partner))

    def stacked(self, grouped):
        """How many Metal2 cuts longer than a few pitches overlap at the worst column,
        past the lanes: a long horizontal Metal2 wire meets every branch in its way,
        so past the lanes it rarely finds a path."""
        spans = {self.jumper_key(net, t) for net, terminals in grouped.items() for t in terminals
                 if t.kind == "jumper" and abs(t.x - t.partner) > self.SHORT_CUT * self.pitch2}
        points = {x for _, a, b in spans for x in (a, b)}
        worst = max((sum(1 for _, a, b in spans if a <= x <= b) for x in points), default=0)
        return max(worst - len(self.lanes), 0)

    def draw(self, grouped, straps, placed):
        """Draw every connection on one track assignment."""
        route = Route()
        order = sorted(placed, key=lambda net: (min(t.x for t in grouped[net]), net))
        trunks = [Trunk(net, grouped[net], self.rules.M1_a // 2) for net in order]
        for trunk in trunks:
            trunk.track = placed[trunk.net]
        route.trunks = trunks

        # stubs see each trunk with its gate ends pulled back by a pad's shift
        drawn = list(self.obstacles)
        half = self.rules.M1_a // 2
        self.owners = []
        for trunk in trunks:
            x0 = trunk.left - half + (self.shift if trunk.gate_ends[0] else 0)
            x1 = trunk.right + half - (self.shift if trunk.gate_ends[1] else 0)
            if x1 > x0:
                rect = self.wire_rect(trunk.track, x0, x1)
                drawn.append((self.base(trunk.net), rect))
                self.owners.append((trunk, rect))

        # a tolerant draw counts what it could not connect and goes on
        taught = []

        def attempt(step, *args):
            try:
                step(*args)
            except RouterError as error:
                if not self.tolerant:
                    raise
                route.failures.append(str(error))
                taught.extend(getattr(error, "learned", []))

        route.straps = set(straps)
        for net, ts in sorted(straps.items()):
            attempt(self.strap, route, drawn, net, ts)
        for trunk in trunks:
            for terminal in grouped[trunk.net]:
                if terminal.kind in ("top", "bottom"):
                    attempt(self.connect, route, drawn, trunk, terminal)
        for trunk in trunks:
            for terminal in grouped[trunk.net]:
                if terminal.kind == "gate":
                    attempt(self.pad, route, drawn, trunk, terminal)
        # Metal2 across the channel before the pins, whose access points then keep clear of it
        attempt(self.jumpers, route, drawn, trunks, grouped)
        for net, ts in sorted(grouped.items()):
            if net not in placed:
                attempt(self.piece, route, drawn, net, ts)
        for net in self.pin_nets:
            attempt(self.pin, route, drawn, net, trunks)

        # the trunks last, stretched over everything they feed
        for trunk in trunks:
            route.add(self.base(trunk.net), self.wire_rect(trunk.track, trunk.x0, trunk.x1))
        if route.failures:
            conflict = Conflict(f"{len(route.failures)} connections not drawn, the first: "
                                f"{route.failures[0]}", taught, len(route.failures))
            conflict.failures = route.failures
            raise conflict
        self.check(route)
        return route

    @staticmethod
    def base(net):
        return net.split("~")[0]

    def strap(self, route, drawn, net, terminals):
        low = min(t.metal.y0 for t in terminals)
        high = max(t.metal.y1 for t in terminals)
        x = terminals[0].x
        half = self.rules.M1_a // 2
        rect = Rect("Metal1", x - half, low, x + half, high)
        found = clash(rect, net, drawn, self.space1)
        if found:
            raise RouterError(f"the strap of {net} at x = {x / 1000:.3f} um meets {found[0]}")
        route.add(net, rect)
        drawn.append((net, rect))

    def connect(self, route, drawn, trunk, terminal):
        """A contact to its trunk: a Metal1 stub, else a Metal2 branch."""
        net = self.base(trunk.net)
        y = trunk.track
        half = self.rules.M1_a // 2
        reach = self.wire // 2
        metal = terminal.metal
        if terminal.kind == "top":
            stub = Rect("Metal1", terminal.x - half, y - reach, terminal.x + half, metal.y1)
        else:
            stub = Rect("Metal1", terminal.x - half, metal.y0, terminal.x + half, y + reach)
        if clash(stub, net, drawn, self.space1) is None:
            route.add(net, stub)
            drawn.append((net, stub))
            trunk.grow(stub.x0, stub.x1)
            return
        # the first branch kept off only by trunks on its own track teaches them apart
        owned = {id(rect): other for other, rect in self.owners}
        apart = None
        for x, shapes in self.branch_options(net, terminal, y):
            near = [(other, rect) for shape in shapes for other, rect in drawn
                    if other != net and rect.layer == shape.layer
                    and distance(shape, rect) < self.spacing(shape)]
            if not near:
                for rect in shapes:
                    route.add(net, rect)
                    drawn.append((net, rect))
                route.branches.append((net, x, terminal.x))
                trunk.grow(x - self.land_long // 2, x + self.land_long // 2)
                return
            if apart is None and all(id(rect) in owned and owned[id(rect)].track == trunk.track
                                     for _, rect in near):
                apart = [("apart", trunk.net, owned[id(rect)].net) for _, rect in near]
        if apart:
            raise Conflict(f"{terminal.kind} terminal of {net} at x = {terminal.x / 1000:.3f} um: "
                           f"its Metal2 branch meets a trunk on its own track", apart)
        learned = []
        for other, rect in self.owners:
            if self.base(other.net) == net or distance(stub, rect) >= self.space1:
                continue
            if other.track == trunk.track:
                learned.append(("apart", trunk.net, other.net))
            elif terminal.kind == "top":
                learned.append(("above", trunk.net, other.net))
            else:
                learned.append(("above", other.net, trunk.net))
        raise Conflict(f"{terminal.kind} terminal of {net} at x = {terminal.x / 1000:.3f} um: "
                       f"a Metal1 stub meets another net and no Metal2 track within "
                       f"{self.jog / 1000:.3f} um is free", learned)

    def jumpers(self, route, drawn, trunks, grouped):
        """Metal2 between the two parts of each cut net, with Via1 on both trunks.

        Parts that meet at one column take a vertical wire. A bridge takes
        the path that maze() finds between Via1 seats on the two parts'
        trunks. Where a bridge finds no path, what the bridges drew is taken
        up and they are drawn again with the failed one first, up to a
        fixed count of orders; the first failure is raised when none fits.
        """
        ends = {}
        for trunk in trunks:
            for terminal in grouped[trunk.net]:
                if terminal.kind == "jumper":
                    ends.setdefault(self.jumper_key(trunk.net, terminal), []).append(
                        (terminal.x, trunk))
        keys = sorted(ends)
        first_error = None
        for _ in range(self.BRIDGE_ORDERS):
            mark = (len(route.shapes), len(drawn), len(route.jumpers),
                    [(trunk.x0, trunk.x1) for trunk in trunks])
            try:
                for key in keys:
                    self.one_jumper(route, drawn, grouped, key, ends[key])
                return
            except RouterError as error:
                first_error = first_error or error
                del route.shapes[mark[0]:]
                del drawn[mark[1]:]
                del route.jumpers[mark[2]:]
                for trunk, (x0, x1) in zip(trunks, mark[3]):
                    trunk.x0, trunk.x1 = x0, x1
                failed = error.key
                if keys[0] == failed:
                    break
                keys.remove(failed)
                keys.insert(0, failed)
        raise first_error

    def one_jumper(self, route, drawn, grouped, key, pair):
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
                self.vertical_jumper(route, drawn, grouped, net, xa, a, b)
                return
            self.bridge(route, drawn, grouped, net, (xa, a), (xb, b))
        except RouterError as error:
            error.key = key
            raise

    def seats(self, net, drawn, trunk, lowest, highest, before=0, after=0):
        """Metal2 tracks where a Via1 fits on a trunk between lowest and highest,
        or up to before and after past them, where the trunk's run-on is clear too."""
        found = []
        for x in self.metal2_tracks:
            if not lowest - before <= x <= highest + after:
                continue
            shapes = self.via(x, trunk.track)
            if x < lowest or x > highest:
                shapes.append(self.wire_rect(trunk.track,
                                             min(x - self.land_long // 2, trunk.x0),
                                             max(x + self.land_long // 2, trunk.x1)))
            if not any(clash(rect, net, drawn, self.spacing(rect)) for rect in shapes):
                found.append((x, trunk.track))
        return found

    def bridge(self, route, drawn, grouped, net, left_end, right_end):
        """The Metal2 path between two parts of a net, seated on both parts' trunks.

        A Via1 may sit anywhere on a part's trunk from the gap out to its
        far terminal, and the trunk may run on past that terminal by a
        fixed count of Metal2 pitches.
        """
        (xa, a), (xb, b) = left_end, right_end
        run = self.RUN_ON * self.pitch2
        left = [t.x for t in grouped[a.net] if t.kind != "jumper"]
        right = [t.x for t in grouped[b.net] if t.kind != "jumper"]
        path = self.maze(net, drawn, self.seats(net, drawn, a, min(left + [xa]), xa, before=run),
                         self.seats(net, drawn, b, xb, max(right + [xb]), after=run))
        if path is None:
            raise RouterError(f"the Metal2 bridge of {net} from x = {xa / 1000:.3f} to "
                              f"{xb / 1000:.3f} um finds no path clear of other Metal2")
        (xa, _), (xb, _), wires = path
        shapes, y = self.via(xa, a.track) + self.via(xb, b.track) + wires, a.track
        for rect in shapes:
            route.add(net, rect)
            drawn.append((net, rect))
        route.jumpers.append((net, xa, xb, y))
        a.grow(xa - self.land_long // 2, xa + self.land_long // 2)
        b.grow(xb - self.land_long // 2, xb + self.land_long // 2)

    def heights(self):
        """Heights a horizontal Metal2 wire may take: the Via1 rows, every quarter
        Metal1 pitch over the channel's tracks, since Metal2 keeps no Metal1 track,
        and the lanes beyond the contact rows."""
        step = self.pitch // 4 if self.pitch else 1
        span = range(self.tracks[0], self.tracks[-1] + 1, step)
        return sorted(set(self.tracks) | set(self.via_rows) | set(span) | set(self.lanes))

    def vertical_jumper(self, route, drawn, grouped, net, x, a, b):
        """A jumper on the planned Metal2 track, or on another track between the two
        parts' nearest terminals, with the part that must reach it run on along its track."""
        ends = [t.x for t in grouped[a.net] + grouped[b.net] if t.kind != "jumper"]
        left = max(value for value in ends if value < x)
        right = min(value for value in ends if value > x)
        half = self.land_long // 2
        for place in sorted((value for value in self.metal2_tracks if left < value < right),
                            key=lambda value: (abs(value - x), value)):
            low, high = sorted((a, b), key=lambda trunk: trunk.track)
            shapes = self.via(place, low.track) + self.via(place, high.track)
            shapes.append(self.metal2_wire(place, low.track, high.track))

            # the part whose span stops short of the new place runs on to it
            runs = []
            for trunk in (a, b):
                terminals = [t.x for t in grouped[trunk.net] if t.kind != "jumper"]
                if place > max(terminals + [x]) or place < min(terminals + [x]):
                    runs.append(self.wire_rect(trunk.track, min(place, x) - half,
                                               max(place, x) + half))
            if any(clash(rect, net, drawn, self.spacing(rect)) for rect in shapes + runs):
                continue
            for rect in shapes + runs:
                route.add(net, rect)
                drawn.append((net, rect))
            route.jumpers.append((net, place, place, low.track))
            for trunk in (a, b):
                trunk.grow(min(place, x) - half if runs else place - half,
                           max(place, x) + half if runs else place + half)
            return
        raise RouterError(f"the Metal2 jumper of {net} at x = {x / 1000:.3f} um meets other "
                          f"Metal2 or Metal1 on every track between its parts' terminals")

    def piece(self, route, drawn, net, terminals):
        """A net piece wholly on Metal2: a branch's jog and Via1 at both contacts, joined
        by the path that maze() finds between them."""
        net = self.base(net)
        seats = []
        for terminal in terminals:
            contact = Terminal(net, terminal.x, terminal.half, terminal.metal)
            found = {}
            for x, shapes in self.branch_options(net, contact, self.tracks[0]):
                shapes = shapes[:-4]
                if not any(clash(rect, net, drawn, self.spacing(rect)) for rect in shapes):
                    cut = shapes[0]
                    found.setdefault((x, (cut.y0 + cut.y1) // 2), shapes)
            if not found:
                raise RouterError(f"the Metal2 piece of {net}: no Metal2 track is free at its "
                                  f"{terminal.half} contact at x = {terminal.x / 1000:.3f} um")
            seats.append(found)
        path = self.maze(net, drawn, list(seats[0]), list(seats[1]))
        if path is None:
            xs = sorted(t.x for t in terminals)
            raise RouterError(f"the Metal2 piece of {net} from x = {xs[0] / 1000:.3f} to "
                              f"{xs[1] / 1000:.3f} um finds no path clear of other Metal2")
        first, last, wires = path
        for rect in seats[0][first] + seats[1][last] + wires:
            route.add(net, rect)
            drawn.append((net, rect))
        route.pieces.append((net, first[0], last[0], first[1]))

    def maze(self, net, drawn, starts, ends):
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
        half = self.cap_short // 2
        points = list(starts) + list(ends)
        low, high = min(x for x, _ in points), max(x for x, _ in points)
        xs = sorted({x for x, _ in points} | {x for x in self.metal2_tracks if low <= x <= high})
        ys = sorted({y for _, y in points} | set(self.heights()))
        index = Index([(other, rect) for other, rect in drawn
                       if rect.layer in ("Metal1", "Metal2", "Via1")],
                      max(self.space1, self.space2, self.space_via))

        def wire(layer, a, b):
            (xa, ya), (xb, yb) = a, b
            if layer == "Metal2":
                return [Rect("Metal2", min(xa, xb) - half, min(ya, yb) - half,
                             max(xa, xb) + half, max(ya, yb) + half)]
            return [self.wire_rect(ya, min(xa, xb) - self.land_long // 2,
                                   max(xa, xb) + self.land_long // 2)]

        def clear(shapes):
            return all(index.clash(rect, net, self.spacing(rect)) is None for rect in shapes)

        sources = [(xs.index(x), ys.index(y), "Metal2") for x, y in starts]
        targets = {(xs.index(x), ys.index(y), "Metal2") for x, y in ends}
        bend, change = 2 * self.pitch, 4 * self.pitch
        queue = [(0, source, None) for source in sources]
        best = {(source, None): 0 for source in sources}
        back = {}
        while queue:
            cost, node, way = heapq.heappop(queue)
            if node in targets:
                break
            if cost > best.get((node, way), cost):
                continue
            i, j, layer = node
            moves = []
            if layer == "Metal2":
                moves = [(i + 1, j, "h"), (i - 1, j, "h"), (i, j + 1, "v"), (i, j - 1, "v")]
            elif ys[j] in self.tracks:
                moves = [(i + 1, j, "h"), (i - 1, j, "h")]
            for k, m, step in moves:
                if not (0 <= k < len(xs) and 0 <= m < len(ys)):
                    continue
                a, b = (xs[i], ys[j]), (xs[k], ys[m])
                if not clear(wire(layer, a, b)):
                    continue
                added = abs(a[0] - b[0]) + abs(a[1] - b[1]) + (bend if way and way != step else 0)
                self.relax(queue, best, back, cost + added, (k, m, layer), step, node, way)
            if ys[j] in self.tracks and xs[i] in self.metal2_tracks:
                other = "Metal1" if layer == "Metal2" else "Metal2"
                if clear(self.via(xs[i], ys[j])):
                    self.relax(queue, best, back, cost + change, (i, j, other), "via", node, way)
        else:
            return None
        shapes = []
        state = (node, way)
        while state in back:
            previous = back[state]
            (i, j, layer), (k, m, next_layer) = previous[0], state[0]
            if layer != next_layer:
                shapes.extend(self.via(xs[i], ys[j]))
            else:
                shapes.extend(wire(layer, (xs[i], ys[j]), (xs[k], ys[m])))
            state = previous
        first = (xs[state[0][0]], ys[state[0][1]])
        last = (xs[node[0]], ys[node[1]])
        if not shapes:
            shapes.extend(wire("Metal2", first, first))
        return first, last, shapes

    @staticmethod
    def relax(queue, best, back, cost, state_node, step, node, way):
        state = (state_node, step)
        if cost < best.get(state, math.inf):
            best[state] = cost
            back[state] = (node, way)
            heapq.heappush(queue, (cost, state_node, step))

    def metal2_wire(self, x, y0, y1):
        """A vertical Metal2 wire covering both Via1 caps, grown to the least area."""
        half = self.cap_short // 2
        low = min(y0, y1) - self.cap_long // 2
        high = max(y0, y1) + self.cap_long // 2
        least = -(-self.rules.area("Mn_d") // (2 * half))
        if high - low < least:
            grow = self.rules.snap_up(-(-(least - (high - low)) // 2))
            low, high = low - grow, high + grow
        return Rect("Metal2", x - half, low, x + half, high)

    def spacing(self, rect):
        return {"Metal1": self.space1, "Metal2": self.space2, "Via1": self.space_via}[rect.layer]

    def via(self, x, y, landing_along="x"):
        """Via1 with its Metal1 landing along x or y and its Metal2 cap along y."""
        cut = self.rules.via1_cut // 2
        long, short = self.land_long // 2, self.land_short // 2
        if landing_along == "x":
            landing = Rect("Metal1", x - long, y - short, x + long, y + short)
        else:
            landing = Rect("Metal1", x - short, y - long, x + short, y + long)
        cap = Rect("Metal2", x - self.cap_short // 2, y - self.cap_long // 2,
                   x + self.cap_short // 2, y + self.cap_long // 2)
        return [Rect("Via1", x - cut, y - cut, x + cut, y + cut), landing, cap]

    # Metal2 pitches that a bridge or piece may span at most
    LONGEST_CUT = 30

    # Metal2 pitches up to which a bridge is short, and may find a path between branches
    SHORT_CUT = 2

    # orders in which the bridges are drawn at most, each failed bridge moved first
    BRIDGE_ORDERS = 8

    # Metal2 pitches that a bridged part's trunk may run on past its last terminal
    RUN_ON = 3

    # cuts tried at each step where a channel has no assignment, and channels at most
    BRANCHING = 3
    CHANNELS  = 40

    # landing orientation and the way a short jog grows, in the order tried
    FORMS = (("x", "channel"), ("y", "channel"), ("x", "side"), ("y", "side"))

    def branch_options(self, net, terminal, track_y):
        """Each branch a contact may take to track_y, on the Metal2 tracks within a jog,
        nearest first, and in every form on each track."""
        for x in sorted(self.metal2_tracks, key=lambda value: abs(value - terminal.x)):
            if abs(x - terminal.x) > self.jog:
                return
            for along, tail in self.FORMS:
                yield x, self.branch(net, x, track_y, terminal, along, tail)

    def via_row(self, terminal, along):
        """The height of a contact's Via1.

        A landing along y keeps its outer edge on the contact Metal1's outer
        edge, so it reaches no nearer the rail than the contact does and
        leaves no notch beside it. A landing along x is centred on the
        contact Metal1, and moves towards the channel until its Metal2 cap
        keeps the Metal2 spacing from a wire on the lane beyond the contact
        row, as long as the cut still lies over the contact Metal1;
        otherwise it stays, and a lane wire keeps clear of it.
        """
        metal = terminal.metal
        if along == "y":
            if terminal.kind == "top":
                return metal.y1 - self.land_long // 2
            return metal.y0 + self.land_long // 2
        y = (metal.y0 + metal.y1) // 2
        if not self.lanes:
            return y
        clearance = self.cap_short // 2 + self.space2 + self.cap_long // 2
        if terminal.kind == "top":
            moved = min(y, self.lanes[-1] - clearance)
        else:
            moved = max(y, self.lanes[0] + clearance)
        cut = self.rules.via1_cut // 2
        if metal.y0 <= moved - cut and moved + cut <= metal.y1:
            return moved
        return y

    def branch(self, net, x, track_y, terminal, along, tail="channel"):
        """Jog, Via1, Metal2 wire grown to the least area, Via1 on the trunk.

        The Via1 sits where via_row() puts it. A jog below the least Metal1
        area grows towards the channel, or with tail "side" along x away
        from the contact.
        """
        metal = terminal.metal
        contact_y = self.via_row(terminal, along)
        shapes = self.via(x, contact_y, along)
        landing = shapes[1]
        jog_half = self.land_short // 2
        shapes.append(Rect("Metal1", min(landing.x0, metal.x0), contact_y - jog_half,
                           max(landing.x1, metal.x1), contact_y + jog_half))

        piece = [metal, landing, shapes[-1]]
        grow = 0
        away = x >= terminal.x
        while union_area(piece) < self.rules.area("M1_d"):
            grow += self.rules.grid
            if tail == "side" and away:
                extra = Rect("Metal1", landing.x0, landing.y0, landing.x1 + grow, landing.y1)
            elif tail == "side":
                extra = Rect("Metal1", landing.x0 - grow, landing.y0, landing.x1, landing.y1)
            elif terminal.kind == "top":
                extra = Rect("Metal1", landing.x0, landing.y0 - grow, landing.x1, landing.y1)
            else:
                extra = Rect("Metal1", landing.x0, landing.y0, landing.x1, landing.y1 + grow)
            piece = [metal, landing, shapes[-1], extra]
        if grow:
            shapes.append(piece[-1])
        shapes.extend(self.via(x, track_y))
        shapes.append(self.metal2_wire(x, contact_y, track_y))
        return shapes

    def pad(self, route, drawn, trunk, terminal):
        """The gate contact on the trunk's track, shifted along x to clear other nets."""
        net = self.base(trunk.net)
        y = trunk.track
        step = self.rules.grid
        offsets = [0]
        for shift in range(step, self.shift + 1, step):
            offsets += [-shift, shift]
        half_pad = self.poly_pad // 2
        half_cut = self.rules.Cnt_a // 2
        for along in ("x", "y"):
            long = half_cut + self.rules.M1_c1
            reach_x, reach_y = (long, half_cut) if along == "x" else (half_cut, long)
            for offset in offsets:
                x = terminal.x + offset
                metal = Rect("Metal1", x - reach_x, y - reach_y, x + reach_x, y + reach_y)
                poly = Rect("GatPoly", x - half_pad, y - half_pad, x + half_pad, y + half_pad)
                polys = [poly]
                if terminal.line is not None and terminal.half != "shared":
                    x0, x1, reach = terminal.line
                    polys.append(Rect("GatPoly", x0, min(y, reach), x1, max(y, reach)))
                active = [(None, rect) for _, rect in drawn if rect.layer == "Activ"]
                if clash(metal, net, drawn, self.space1) or \
                        any(clash(part, net, drawn, self.rules.Gat_b) for part in polys) or \
                        clash(Rect("Activ", poly.x0, poly.y0, poly.x1, poly.y1), "", active,
                              self.rules.Gat_d):
                    continue
                cut = Rect("Cont", x - half_cut, y - half_cut, x + half_cut, y + half_cut)
                for rect in [metal, cut] + polys:
                    route.add(net, rect)
                    drawn.append((net, rect))
                route.pads[(terminal.x, terminal.half)] = (x, y)
                trunk.grow(metal.x0, metal.x1)
                return
        raise RouterError(f"gate of {net} at x = {terminal.x / 1000:.3f} um: no pad position "
                          f"on the track at y = {y / 1000:.3f} um clears the other nets")

    def pin(self, route, drawn, net, trunks):
        """An access point where a Metal2 track crosses the net's trunk or strap on a
        Metal1 track, clear of cell Metal2."""
        own = [trunk for trunk in trunks if self.base(trunk.net) == net]
        candidates = [(trunk.track, x, trunk) for trunk in own for x in self.metal2_tracks
                      if trunk.x0 - self.reach <= x <= trunk.x1 + self.reach]

        # failing those, the trunk may run on by up to two Metal2 tracks either side
        pitch = self.pitch2
        farther = [(trunk.track, x, trunk) for trunk in own for x in self.metal2_tracks
                   if trunk.x0 - self.reach - 2 * pitch <= x <= trunk.x1 + self.reach + 2 * pitch
                   and (trunk.track, x, trunk) not in candidates]
        farther.sort(key=lambda c: min(abs(c[1] - c[2].x0), abs(c[1] - c[2].x1)))
        for strap in [rect for other, rect in route.shapes if other == net and
                      rect.layer == "Metal1" and rect.height > self.land_short]:
            middle = (strap.x0 + strap.x1) // 2
            candidates += [(y, x, None) for y in self.tracks for x in self.metal2_tracks
                           if strap.y0 + self.land_short // 2 <= y <= strap.y1 - self.land_short // 2
                           and abs(x - middle) <= self.land_long // 2 + strap.width // 2]
        for y, x, trunk in sorted(candidates, key=lambda c: c[1]) + farther:
            landing = Rect("Metal1", x - self.land_long // 2, y - self.land_short // 2,
                           x + self.land_long // 2, y + self.land_short // 2)
            if trunk is not None:
                landing = self.wire_rect(y, min(landing.x0, trunk.x1), max(landing.x1, trunk.x0))
            cap = self.via(x, y)[2]
            if clash(landing, net, drawn, self.space1):
                continue
            if any(distance(cap, rect) < self.space2 for _, rect in drawn if rect.layer == "Metal2"):
                continue
            if trunk is not None:
                trunk.grow(landing.x0, landing.x1)
            route.add(net, landing)
            drawn.append((net, landing))
            route.access[net] = (x, y)
            return
        raise RouterError(f"pin {net} has no access point: no Metal2 track crosses its trunk "
                          f"or strap on a Metal1 track clear of cell Metal2")

    # ------------------------------------------------------------------
    # Rule checks on what was drawn
    # ------------------------------------------------------------------

    def check(self, route):
        """Spacing between nets, Via1 spacing and least areas, on the route and obstacles."""
        everything = self.obstacles + route.shapes
        limits = {"Metal1": self.space1, "Metal2": self.space2, "Via1": self.space_via,
                  "GatPoly": self.rules.Gat_b}
        for index, (net, rect) in enumerate(everything):
            space = limits.get(rect.layer)
            if space is None:
                continue
            for other_net, other in everything[index + 1:]:
                if other.layer != rect.layer:
                    continue
                if rect.layer == "Via1":
                    same = (rect.x0, rect.y0, rect.x1, rect.y1) == (other.x0, other.y0,
                                                                    other.x1, other.y1)
                    if not same and distance(rect, other) < space:
                        raise RouterError(self.where("Via1 spacing", rect, other))
                    continue
                if other_net != net and distance(rect, other) < space:
                    raise RouterError(self.where(f"{rect.layer} spacing between {net} and "
                                                 f"{other_net}", rect, other))
        for layer, rule in (("Metal1", "M1_d"), ("Metal2", "Mn_d")):
            by_net = {}
            for net, rect in everything:
                if rect.layer == layer:
                    by_net.setdefault(net, []).append(rect)
            for net, rects in by_net.items():
                for group in pieces(rects):
                    if union_area(group) < self.rules.area(rule):
                        box = group[0]
                        raise RouterError(f"{layer} piece of {net} at ({box.x0 / 1000:.3f}, "
                                          f"{box.y0 / 1000:.3f}) is below the least area "
                                          f"{self.rules.values[rule]} um2")

    @staticmethod
    def where(what, a, b):
        return (f"{what} at ({a.x0 / 1000:.3f}, {a.y0 / 1000:.3f}) and "
                f"({b.x0 / 1000:.3f}, {b.y0 / 1000:.3f})")
