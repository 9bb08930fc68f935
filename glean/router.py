# ----------------------------------------------------------------------
# router.py    Channel router for one row cell
# ----------------------------------------------------------------------

import itertools
import math

from glean.primitives import Rect


class RouterError(ValueError):
    """A channel that cannot be routed as asked."""


class Terminal:
    """One connection point of a net in the channel.

    kind is "top" or "bottom" for a source or drain contact at the outer
    end of a P or N diffusion, whose Metal1 is given, or "gate" for a poly
    column whose contact pad the router places. half names the part of the
    gate column ("shared", "p" or "n"), and pad_range the lowest and highest
    pad centre that keeps the gate contact clear of every Activ. line gives
    the poly column's left and right x and the y that a half gate's poly
    must reach from its pad.
    """

    def __init__(self, net, x, kind, metal=None, half="shared", pad_range=None, line=None):
        if kind not in ("top", "bottom", "gate"):
            raise RouterError(f"terminal of {net}: kind must be top, bottom or gate, not {kind}")
        if kind == "gate" and pad_range is None:
            raise RouterError(f"gate terminal of {net} at x = {x / 1000:.3f} um has no pad range")
        if kind != "gate" and metal is None:
            raise RouterError(f"{kind} terminal of {net} at x = {x / 1000:.3f} um has no Metal1")
        self.net, self.x, self.kind = net, x, kind
        self.metal, self.half, self.pad_range = metal, half, pad_range
        self.line = line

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
        self.density = []
        self.tries = 0

    def add(self, net, rect):
        self.shapes.append((net, rect))

    def layer(self, name):
        return [(net, rect) for net, rect in self.shapes if rect.layer == name]

    def metal2_length(self):
        return sum(max(rect.width, rect.height) for _, rect in self.layer("Metal2"))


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
    for other_net, other in shapes:
        if other.layer != rect.layer or other_net == net:
            continue
        if distance(rect, other) < space:
            return other_net, other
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

    def __init__(self, rules, tracks, metal2_tracks, obstacles=(), pin_nets=(), tries=720):
        self.rules = rules
        self.tries = tries
        self.tracks = sorted(tracks)
        self.metal2_tracks = sorted(metal2_tracks)
        self.obstacles = list(obstacles)
        self.pin_nets = list(pin_nets)
        self.pitch = self.tracks[1] - self.tracks[0] if len(self.tracks) > 1 else 0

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
                  if not self.strapped(net, ts)]
        return self.table(trunks, [t.x for t in terminals])

    def strapped(self, net, terminals):
        """A net on one column with no gate and no pin takes a strap and no trunk."""
        return (len({t.x for t in terminals}) == 1 and all(t.kind != "gate" for t in terminals)
                and net not in self.pin_nets)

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
                if top.net != bottom.net and abs(top.x - bottom.x) < close:
                    edges.append((top.net, bottom.net, 1))
        halves = {}
        for ts in grouped.values():
            for terminal in ts:
                if terminal.kind == "gate" and terminal.half in ("p", "n"):
                    halves.setdefault(terminal.x, {})[terminal.half] = terminal.net
        for x, pair in sorted(halves.items()):
            if "p" in pair and "n" in pair and pair["p"] != pair["n"]:
                edges.append((pair["p"], pair["n"], gate_gap))
        return edges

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

    def assign(self, trunks, grouped, edges):
        """Left-edge: fill tracks from the top, each net only below its upper neighbours."""
        above = {}
        for upper, lower, gap in edges:
            above.setdefault(lower, []).append((upper, gap))
        placed = {}
        order = list(trunks)
        line_end = self.space1 + 2 * self.reach
        for index, y in enumerate(reversed(self.tracks)):
            row = []
            for trunk in order:
                if trunk.net in placed:
                    continue
                if y not in self.allowed(grouped[trunk.net]):
                    continue
                ready = True
                for upper, gap in above.get(trunk.net, ()):
                    if upper not in placed or placed[upper] - y < gap * self.pitch:
                        ready = False
                if not ready:
                    continue
                if any(trunk.left < other.right + line_end and other.left < trunk.right + line_end
                       for other in row):
                    continue
                if self.blocked(trunk.net, y, trunk.left, trunk.right):
                    continue
                trunk.track = y
                placed[trunk.net] = y
                row.append(trunk)
        left_over = [trunk.net for trunk in order if trunk.net not in placed]
        if left_over:
            raise RouterError(f"no track for {', '.join(left_over)}: each is blocked, "
                              f"outside its gates' pad range, or below no free track")
        return placed

    def dogleg(self, grouped, net):
        """Split a net at its middle terminal column into two nets on their own tracks."""
        terminals = sorted(grouped[net], key=lambda t: t.x)
        columns = sorted({t.x for t in terminals})
        middle = columns[len(columns) // 2]
        left = [t for t in terminals if t.x <= middle]
        right = [t for t in terminals if t.x >= middle]
        del grouped[net]
        grouped[f"{net}~0"] = [self.renamed(t, f"{net}~0") for t in left]
        grouped[f"{net}~1"] = [self.renamed(t, f"{net}~1") for t in right]
        return middle

    @staticmethod
    def renamed(terminal, net):
        return Terminal(net, terminal.x, terminal.kind, terminal.metal, terminal.half,
                        terminal.pad_range, terminal.line)

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def route(self, terminals):
        """Route every signal net and return the Route, or raise RouterError."""
        grouped = self.nets(terminals)

        # single-column nets take a strap and no trunk
        straps = {net: ts for net, ts in grouped.items() if self.strapped(net, ts)}
        for net in straps:
            del grouped[net]

        trunks = [Trunk(net, ts, self.rules.M1_a // 2) for net, ts in sorted(grouped.items())]
        density = self.check_density(trunks, [t.x for t in terminals])

        # doglegs break cycles, each at a middle column of a net in the cycle
        edges = self.constraints(grouped)
        for _ in range(2 * len(terminals)):
            loop = self.cycle(edges)
            if loop is None:
                break
            split = next((net for net in loop if len({t.x for t in grouped[net]}) >= 3), None)
            if split is None:
                raise RouterError(f"constraint cycle {' > '.join(loop)} and no net in it has "
                                  f"a middle column to dogleg at")
            self.dogleg(grouped, split)
            edges = self.constraints(grouped)
        if self.cycle(edges):
            raise RouterError("constraint cycles remain after every dogleg")

        # left-edge order first, then other priorities, up to a fixed count
        nets = sorted(grouped, key=lambda net: (min(t.x for t in grouped[net]), net))
        failures = []
        for order in itertools.islice(itertools.permutations(nets), self.tries):
            try:
                route = self.draw(grouped, straps, edges, order)
            except RouterError as error:
                failures.append(str(error))
                continue
            route.density = density
            route.tries = len(failures) + 1
            return route
        reasons = sorted(set(failures), key=failures.index)
        raise RouterError(f"no route in {len(failures)} track orders, for {len(reasons)} "
                          f"reasons; the left-edge order failed with: {failures[0]}"
                          + "".join(f"\n  also: {reason}" for reason in reasons[1:4]))

    def draw(self, grouped, straps, edges, order):
        """Assign tracks in one priority order and draw every connection."""
        route = Route()
        trunks = [Trunk(net, grouped[net], self.rules.M1_a // 2) for net in order]
        self.assign(trunks, grouped, edges)
        route.trunks = trunks

        # stubs see each trunk with its gate ends pulled back by a pad's shift
        drawn = list(self.obstacles)
        half = self.rules.M1_a // 2
        for trunk in trunks:
            x0 = trunk.left - half + (self.shift if trunk.gate_ends[0] else 0)
            x1 = trunk.right + half - (self.shift if trunk.gate_ends[1] else 0)
            if x1 > x0:
                drawn.append((self.base(trunk.net), self.wire_rect(trunk.track, x0, x1)))

        for net, ts in sorted(straps.items()):
            self.strap(route, drawn, net, ts)
        for trunk in trunks:
            for terminal in grouped[trunk.net]:
                if terminal.kind != "gate":
                    self.connect(route, drawn, trunk, terminal)
        for trunk in trunks:
            for terminal in grouped[trunk.net]:
                if terminal.kind == "gate":
                    self.pad(route, drawn, trunk, terminal)
        for net in self.pin_nets:
            self.pin(route, drawn, net, trunks)

        # the trunks last, stretched over everything they feed
        for trunk in trunks:
            route.add(self.base(trunk.net), self.wire_rect(trunk.track, trunk.x0, trunk.x1))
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
        for x in sorted(self.metal2_tracks, key=lambda value: abs(value - terminal.x)):
            if abs(x - terminal.x) > self.jog:
                break
            for along in ("x", "y"):
                shapes = self.branch(net, x, y, terminal, along)
                if any(clash(rect, net, drawn, self.spacing(rect)) for rect in shapes):
                    continue
                for rect in shapes:
                    route.add(net, rect)
                    drawn.append((net, rect))
                route.branches.append((net, x, terminal.x))
                trunk.grow(x - self.land_long // 2, x + self.land_long // 2)
                return
        raise RouterError(f"{terminal.kind} terminal of {net} at x = {terminal.x / 1000:.3f} um: "
                          f"a Metal1 stub meets another net and no Metal2 track within "
                          f"{self.jog / 1000:.3f} um is free")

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

    def branch(self, net, x, track_y, terminal, along):
        """Jog, Via1, Metal2 wire grown to the least area, Via1 on the trunk.

        A landing along y keeps its outer edge on the contact Metal1's outer
        edge, so it reaches no nearer the rail than the contact does.
        """
        metal = terminal.metal
        if along == "x":
            contact_y = (metal.y0 + metal.y1) // 2
        elif terminal.kind == "top":
            contact_y = metal.y1 - self.land_long // 2
        else:
            contact_y = metal.y0 + self.land_long // 2
        shapes = self.via(x, contact_y, along)
        landing = shapes[1]
        jog_half = self.land_short // 2
        shapes.append(Rect("Metal1", min(landing.x0, metal.x0), contact_y - jog_half,
                           max(landing.x1, metal.x1), contact_y + jog_half))

        # a jog below the least Metal1 area grows towards the channel
        piece = [metal, landing, shapes[-1]]
        grow = 0
        while union_area(piece) < self.rules.area("M1_d"):
            grow += self.rules.grid
            if terminal.kind == "top":
                tail = Rect("Metal1", landing.x0, landing.y0 - grow, landing.x1, landing.y1)
            else:
                tail = Rect("Metal1", landing.x0, landing.y0, landing.x1, landing.y1 + grow)
            piece = [metal, landing, shapes[-1], tail]
        if grow:
            shapes.append(piece[-1])
        shapes.extend(self.via(x, track_y))
        half = self.cap_short // 2
        low = min(contact_y, track_y) - self.cap_long // 2
        high = max(contact_y, track_y) + self.cap_long // 2
        least = -(-self.rules.area("Mn_d") // (2 * half))
        if high - low < least:
            grow = self.rules.snap_up(-(-(least - (high - low)) // 2))
            low, high = low - grow, high + grow
        shapes.append(Rect("Metal2", x - half, low, x + half, high))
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
        """An access point where a Metal2 track crosses the net's trunk, clear of cell Metal2."""
        own = [trunk for trunk in trunks if self.base(trunk.net) == net]
        candidates = [(trunk.track, x, trunk) for trunk in own for x in self.metal2_tracks
                      if trunk.x0 - self.reach <= x <= trunk.x1 + self.reach]
        for y, x, trunk in sorted(candidates, key=lambda c: c[1]):
            landing = Rect("Metal1", x - self.land_long // 2, y - self.land_short // 2,
                           x + self.land_long // 2, y + self.land_short // 2)
            cap = self.via(x, y)[2]
            if clash(landing, net, drawn, self.space1):
                continue
            if any(distance(cap, rect) < self.space2 for _, rect in drawn if rect.layer == "Metal2"):
                continue
            trunk.grow(landing.x0, landing.x1)
            route.add(net, landing)
            drawn.append((net, landing))
            route.access[net] = (x, y)
            return
        raise RouterError(f"pin {net} has no access point: no Metal2 track crosses its trunk "
                          f"on a Metal1 track clear of cell Metal2")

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
