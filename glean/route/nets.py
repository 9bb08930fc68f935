# ----------------------------------------------------------------------
# nets.py    Router errors, settings, terminals, trunks and routes
# ----------------------------------------------------------------------

import dataclasses


class RouterError(ValueError):
    """A channel that cannot be routed as asked."""


class Conflict(RouterError):
    """A connection that one track assignment cannot draw, with what it teaches.

    learned holds ("apart", a, b) where two trunks on one track come too
    close, and ("above", upper, lower) where a stub crosses a trunk.
    failures lists every connection a tolerant draw left undrawn.
    """

    def __init__(self, message, learned, failures=()):
        super().__init__(message)
        self.learned = list(learned)
        self.failures = list(failures) or [message]
        self.count = len(self.failures)


class BridgeFailure(RouterError):
    """A Metal2 jumper or bridge with no path, keyed by the cut it belongs to."""

    def __init__(self, message, key):
        super().__init__(message)
        self.key = key


class RouteFailure(RouterError):
    """No track assignment drew; fewest is the least count of connections left undrawn."""

    def __init__(self, message, fewest):
        super().__init__(message)
        self.fewest = fewest


# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Settings:
    """How hard the router tries.

    tries          track assignments drawn before the router gives up
    steps          search steps of one track assignment search
    cuts           Metal2 bridges and pieces that may relieve a channel
    sample         first assignments sorted by the stubs that cross a trunk
    bridge_orders  orders in which the bridges are drawn
    tolerant       a draw counts the connections it cannot make and goes on
    """

    tries:         int  = 720
    steps:         int  = 200000
    cuts:          int  = 0
    sample:        int  = 1
    bridge_orders: int  = 8
    tolerant:      bool = False

    def __post_init__(self):
        for name, least in (("tries", 1), ("steps", 1), ("cuts", 0), ("sample", 1),
                            ("bridge_orders", 1)):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < least:
                raise RouterError(f"router setting {name} must be a whole number of at least "
                                  f"{least}, not {value!r}")


# ----------------------------------------------------------------------
# Net parts
# ----------------------------------------------------------------------

def base(net):
    """The net that a part such as A~0 or A~m belongs to."""
    return net.split("~")[0]


def part(net, suffix):
    return f"{net}~{suffix}"


def read_as(name, net):
    """name, with the parts of net read as net."""
    return net if name.startswith(f"{net}~") else name


# ----------------------------------------------------------------------
# Terminals, trunks and routes
# ----------------------------------------------------------------------

KINDS = ("top", "bottom", "gate", "jumper", "piece")


class Terminal:
    """One connection point of a net in the channel.

    kind is "top" or "bottom" for a source or drain contact at the outer
    end of a P or N diffusion, whose Metal1 is given, "gate" for a poly
    column whose contact pad the router places, "jumper" for the end of a
    net part where a Metal2 wire joins it to the part that ends at partner,
    or "piece" for a contact of a net piece laid wholly on Metal2, with
    side naming the contact's row ("top" or "bottom"). gate_part names the
    part of a gate column ("shared", "p" or "n"), pad_range the lowest and
    highest pad centre that keeps the gate contact clear of every Activ,
    and line the poly column's left and right x and the y that a split
    gate's poly must reach from its pad.
    """

    def __init__(self, net, x, kind, metal=None, gate_part="shared", pad_range=None, line=None,
                 partner=None, side=None):
        if kind not in KINDS:
            raise RouterError(f"terminal of {net}: kind must be {', '.join(KINDS[:-1])} or "
                              f"{KINDS[-1]}, not {kind}")
        if kind == "gate" and pad_range is None:
            raise RouterError(f"gate terminal of {net} at x = {x / 1000:.3f} um has no pad range")
        if kind in ("top", "bottom", "piece") and metal is None:
            raise RouterError(f"{kind} terminal of {net} at x = {x / 1000:.3f} um has no Metal1")
        if kind == "piece" and side not in ("top", "bottom"):
            raise RouterError(f"piece terminal of {net} at x = {x / 1000:.3f} um: side must be "
                              f"top or bottom, not {side}")
        if gate_part not in ("shared", "p", "n"):
            raise RouterError(f"terminal of {net}: gate part must be shared, p or n, "
                              f"not {gate_part}")
        self.net, self.x, self.kind = net, x, kind
        self.metal, self.gate_part, self.pad_range = metal, gate_part, pad_range
        self.line = line
        self.partner = x if partner is None else partner
        self.side = side

    def renamed(self, net):
        return Terminal(net, self.x, self.kind, self.metal, self.gate_part, self.pad_range,
                        self.line, self.partner, self.side)

    def cut_key(self):
        """The net and the span of the Metal2 cut that a jumper terminal belongs to."""
        return (base(self.net), min(self.x, self.partner), max(self.x, self.partner))

    def __repr__(self):
        return f"Terminal({self.net}, {self.x}, {self.kind})"


def joint(net, x, partner):
    """A jumper terminal at x whose Metal2 leads to the other part's jumper at partner."""
    return Terminal(net, x, "jumper", partner=partner)


def group(terminals):
    """Terminals by net, in the order first met."""
    grouped = {}
    for terminal in terminals:
        grouped.setdefault(terminal.net, []).append(terminal)
    return grouped


class Trunk:
    """A net's horizontal wire on one Metal1 track.

    left and right are the outermost terminal columns, x0 and x1 the drawn
    ends, which grow as stubs, pads, branches and access points join.
    """

    def __init__(self, net, terminals, half, track=None):
        self.net = net
        xs = [terminal.x for terminal in terminals]
        self.left, self.right = min(xs), max(xs)
        fixed = [terminal.x for terminal in terminals if terminal.kind != "gate"] or [xs[0]]
        self.x0, self.x1 = min(fixed) - half, max(fixed) + half
        self.gate_ends = (any(t.x == self.left and t.kind == "gate" for t in terminals),
                          any(t.x == self.right and t.kind == "gate" for t in terminals))
        self.track = track

    def grow(self, x0, x1):
        self.x0, self.x1 = min(self.x0, x0), max(self.x1, x1)


class Route:
    """What the router drew: shapes with their nets, and the figures it reports."""

    def __init__(self, trunks=(), straps=()):
        self.shapes = []
        self.trunks = list(trunks)
        self.straps = set(straps)
        self.pads = {}
        self.access = {}
        self.branches = []
        self.jumpers = []
        self.pieces = []
        self.widened = []
        self.failures = []
        self.tries = 0

    def add(self, net, rect):
        self.shapes.append((net, rect))

    def layer(self, name):
        return [(net, rect) for net, rect in self.shapes if rect.layer == name]


class Drawing:
    """One draw in progress: the route, every shape so far with its net, the trunk wires."""

    def __init__(self, channel, settings, via_rows, route, drawn, owners=()):
        self.channel = channel
        self.settings = settings
        self.via_rows = list(via_rows)
        self.route = route
        self.drawn = drawn
        self.owners = list(owners)

    def add(self, net, rect):
        self.route.add(net, rect)
        self.drawn.append((net, rect))
