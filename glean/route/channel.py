# ----------------------------------------------------------------------
# channel.py    Free tracks, density and vertical constraints
# ----------------------------------------------------------------------

from glean.primitives import Rect
from glean.route.branches import branch_options
from glean.route.geometry import Grid, clash, distance
from glean.route.nets import RouterError, Trunk, base, group


def trunk_nets(grouped):
    """The nets that take a trunk, without the pieces laid on Metal2."""
    return {net: terminals for net, terminals in grouped.items()
            if any(t.kind != "piece" for t in terminals)}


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
        for following in sorted(graph.get(node, ())):
            if state.get(following) == 1:
                return path[path.index(following):]
            if state.get(following) is None:
                found = visit(following)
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


class Channel(Grid):
    """The tracks of one row cell with the shapes that routing leaves as they are.

    obstacles are (net, rect) pairs, with None for a shape of no net,
    pin_nets the nets that need an access point, and width the cell's, or
    None where the obstacles' Metal1 bounds what routing may draw. rails
    are (net, y) pairs of the rails' centre lines, on each of which the
    channel keeps a power grid Via1 Metal2 pad as wide as the cell, so
    that routing keeps its Metal2 out of the band of rule T9.
    """

    def __init__(self, rules, tracks, metal2_tracks, obstacles=(), pin_nets=(), lanes=(),
                 width=None, rails=()):
        super().__init__(rules, tracks, metal2_tracks, lanes)
        self.rails = list(rails)
        self.rail_pads = self.power_pads(obstacles, width)
        self.obstacles = list(obstacles) + self.rail_pads
        self.width = width
        self.pin_nets = list(pin_nets)
        self.free_at = {}
        self.reachable = {}

    def power_pads(self, obstacles, width):
        """A Via1 Metal2 pad of the power grid on each rail, across the cell."""
        if not self.rails:
            return []
        if width is None:
            xs = [x for _, rect in obstacles for x in (rect.x0, rect.x1)]
            left, right = (min(xs), max(xs)) if xs else (0, 0)
        else:
            left, right = 0, width
        half = max(self.cap_long, self.cap_short) // 2
        return [(net, Rect("Metal2", left - self.space2, y - half, right + self.space2, y + half))
                for net, y in self.rails]

    # ------------------------------------------------------------------
    # Blockage and density
    # ------------------------------------------------------------------

    def blocked(self, net, y, left, right):
        """True where a foreign obstacle lies within Metal1 spacing of the trunk."""
        return clash(self.trunk_rect(y, left, right), net, self.obstacles, self.space1) is not None

    def free_tracks(self, x):
        """Tracks at column x that no obstacle blocks for any net."""
        if x not in self.free_at:
            self.free_at[x] = [y for y in self.tracks if not any(
                distance(self.trunk_rect(y, x, x), rect) < self.space1
                for _, rect in self.obstacles if rect.layer == "Metal1")]
        return self.free_at[x]

    def blocked_only_by(self, net, y, x):
        probe = self.trunk_rect(y, x, x)
        near = [other for other, rect in self.obstacles
                if rect.layer == "Metal1" and distance(probe, rect) < self.space1]
        return bool(near) and all(other == net for other in near)

    def takes_strap(self, net, terminals, grouped=None):
        """True where a net on one column with no gate takes a strap and no trunk.

        A pin net does so only where no other net's trunk comes near its
        column, so that its strap can carry the access point.
        """
        if len({t.x for t in terminals}) != 1 or any(t.kind == "gate" for t in terminals):
            return False
        if net not in self.pin_nets:
            return True
        return grouped is not None and not any(
            self.covers(others, terminals[0].x) for other, others in grouped.items()
            if other != net and not self.takes_strap(other, others))

    def trunks(self, grouped):
        return [Trunk(net, terminals, self.rules.M1_a // 2)
                for net, terminals in sorted(trunk_nets(grouped).items())]

    def table(self, trunks, columns):
        """Each column's crossing nets and the tracks they may take there."""
        table = []
        for x in sorted(set(columns)):
            crossing = sorted(trunk.net for trunk in trunks if trunk.left <= x <= trunk.right)
            free = self.free_tracks(x)

            # a net may still take a track that only its own contact blocks
            owners = {net for net in crossing for y in self.tracks
                      if y not in free and self.blocked_only_by(base(net), y, x)}
            table.append((x, crossing, len(free) + len(owners)))
        return table

    def density_table(self, terminals):
        """Each terminal column's crossing nets and free tracks, without routing."""
        grouped = group(terminals)
        trunks = [Trunk(net, terminals, self.rules.M1_a // 2)
                  for net, terminals in sorted(grouped.items())
                  if not self.takes_strap(net, terminals, grouped)]
        return self.table(trunks, [t.x for t in terminals])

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

    def covers(self, terminals, x):
        """True where a trunk over these terminals comes within Metal1 spacing of a stub at x."""
        half = self.rules.M1_a // 2
        left = min(t.x for t in terminals)
        right = max(t.x for t in terminals)
        margin = 2 * half + self.space1
        pull_left = self.shift if any(t.x == left and t.kind == "gate" for t in terminals) else 0
        pull_right = self.shift if any(t.x == right and t.kind == "gate" for t in terminals) else 0
        return left - margin + pull_left < x < right + margin - pull_right

    def extent(self, terminals):
        """A trunk's least drawn ends: a stub's half width at a contact, a pad's half
        length at a gate and a landing's half length at a jumper."""
        half = {"top": self.rules.M1_a // 2, "bottom": self.rules.M1_a // 2,
                "gate": self.rules.Cnt_a // 2 + self.rules.M1_c1, "jumper": self.land_long // 2}
        left = min(terminals, key=lambda t: (t.x, -half[t.kind]))
        right = max(terminals, key=lambda t: (t.x, half[t.kind]))
        return left.x - half[left.kind], right.x + half[right.kind]

    # ------------------------------------------------------------------
    # Branch reach
    # ------------------------------------------------------------------

    def branch_tracks(self, terminal):
        """Metal2 tracks on which a branch can leave the contact clear of the fixed shapes."""
        metal = terminal.metal
        key = (terminal.x, terminal.kind, metal.x0, metal.y0, metal.x1, metal.y1)
        if key not in self.reachable:
            net = base(terminal.net)
            found = []
            for option in branch_options(self, terminal, self.tracks[0]):
                near = [rect for rect in option.contact if rect.layer == "Metal1"]
                if option.x not in found and \
                        not any(clash(rect, net, self.obstacles, self.space1) for rect in near):
                    found.append(option.x)
            self.reachable[key] = sorted(found)
        return self.reachable[key]

    def branchable(self, terminal):
        """True where a Metal2 branch can leave the contact clear of the fixed shapes."""
        return bool(self.branch_tracks(terminal))

    def two_branches(self, top, bottom):
        """True where a top and a bottom contact can branch on two different tracks."""
        return any(x != other for x in self.branch_tracks(top)
                   for other in self.branch_tracks(bottom))

    # ------------------------------------------------------------------
    # Vertical constraints
    # ------------------------------------------------------------------

    def constraints(self, grouped, crossed=frozenset()):
        """Edges (upper, lower, least track distance) of the vertical constraint graph.

        crossed holds the (top, bottom) column pairs whose contacts branch on
        two different Metal2 tracks, which order nothing.
        """
        edges = []
        close = self.rules.M1_b + self.wire
        gate_gap = -(-(self.poly_pad + self.rules.Gat_b) // self.pitch) if self.pitch else 1
        tops = [t for terminals in grouped.values() for t in terminals if t.kind == "top"]
        bottoms = [t for terminals in grouped.values() for t in terminals if t.kind == "bottom"]
        for top in tops:
            for bottom in bottoms:
                if base(top.net) != base(bottom.net) and abs(top.x - bottom.x) < close \
                        and (top.x, bottom.x) not in crossed:
                    edges.append((top.net, bottom.net, 1))

        # a contact with no Metal2 track in reach sees no trunk between it and its own
        for terminal in tops + bottoms:
            if self.branchable(terminal):
                continue
            for net, terminals in trunk_nets(grouped).items():
                if base(net) == base(terminal.net) or not self.covers(terminals, terminal.x):
                    continue
                if terminal.kind == "top":
                    edges.append((terminal.net, net, 1))
                else:
                    edges.append((net, terminal.net, 1))

        # the P part of a split gate above its N part
        halves = {}
        for terminals in grouped.values():
            for terminal in terminals:
                if terminal.kind == "gate" and terminal.gate_part in ("p", "n"):
                    halves.setdefault(terminal.x, {})[terminal.gate_part] = terminal.net
        for x, pair in sorted(halves.items()):
            if "p" in pair and "n" in pair and pair["p"] != pair["n"]:
                edges.append((pair["p"], pair["n"], gate_gap))
        return edges
