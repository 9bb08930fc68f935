# ----------------------------------------------------------------------
# branches.py    Metal2 branches from a contact to its trunk
# ----------------------------------------------------------------------

from glean.primitives import Rect, via1
from glean.route.geometry import union_area
from glean.route.nets import RouterError

# landing orientation and the way a short jog grows, in the order tried
FORMS = (("x", "channel"), ("y", "channel"), ("x", "side"), ("y", "side"))


class Branch:
    """A contact's way to its trunk over one Metal2 track.

    contact holds the Via1, its landing, its cap and the Metal1 jog at the
    contact, trunk the Via1 on the trunk's track, and wire the Metal2
    between them.
    """

    def __init__(self, x, contact_y, contact, trunk, wire):
        self.x = x
        self.contact_y = contact_y
        self.contact = contact
        self.trunk = trunk
        self.wire = wire

    @property
    def shapes(self):
        return self.contact + self.trunk + [self.wire]


def clears_lane(grid, terminal, y, half):
    """True where a Metal2 cap of half height half at y keeps the Metal2 spacing
    from a wire on the lane on the contact's side of the channel."""
    if not grid.lanes:
        return True
    wire = grid.cap_short // 2
    if terminal.kind == "top":
        return grid.lanes[-1] - wire - (y + half) >= grid.space2
    return y - half - (grid.lanes[0] + wire) >= grid.space2


def via_row(grid, terminal, along):
    """The height of a contact's Via1.

    A landing along y keeps its outer edge on the contact Metal1's outer
    edge, so it reaches no nearer the rail than the contact does and
    leaves no notch beside it. A landing along x is centred on the
    contact Metal1, and moves towards the channel until its Metal2 cap
    keeps the Metal2 spacing from a wire on the lane, as long as the cut
    still lies over the contact Metal1; otherwise it stays, and a lane
    wire keeps clear of it.
    """
    metal = terminal.metal
    if along == "y":
        if terminal.kind == "top":
            return metal.y1 - grid.land_long // 2
        return metal.y0 + grid.land_long // 2
    y = (metal.y0 + metal.y1) // 2
    if not grid.lanes:
        return y
    clearance = grid.cap_short // 2 + grid.space2 + grid.cap_long // 2
    if terminal.kind == "top":
        moved = min(y, grid.lanes[-1] - clearance)
    else:
        moved = max(y, grid.lanes[0] + clearance)
    cut = grid.rules.via1_cut // 2
    if metal.y0 <= moved - cut and moved + cut <= metal.y1:
        return moved
    return y


def lane_row(grid, terminal, along):
    """The height of a Via1 raised past the lane on the contact's side, with a flat
    cap, where a Via1 at via_row() would leave the lane no room; otherwise None.

    A flat cap lies along x, so it is the lowest cap that keeps the Metal2
    spacing from the lane wire.
    """
    if clears_lane(grid, terminal, via_row(grid, terminal, along), grid.cap_long // 2):
        return None
    raised = grid.cap_short + grid.space2
    return grid.lanes[-1] - raised if terminal.kind == "top" else grid.lanes[0] + raised


def branch(grid, x, track_y, terminal, along, tail="channel", flat=False):
    """Jog, Via1, Metal2 wire grown to the least area, Via1 on the trunk.

    The Via1 sits where via_row() puts it, or with flat where lane_row()
    raises it past a lane. A raised Via1 lies along x on both metals, so
    that its landing keeps the Metal1 spacing from the next track's trunk
    and its cap the Metal2 spacing from the lane, and a Metal1 riser over
    the contact's width joins the jog to the contact where they do not
    meet. A jog below the least Metal1 area grows towards the channel, or
    with tail "side" along x away from the contact.
    """
    rules = grid.rules
    metal = terminal.metal
    contact_y = lane_row(grid, terminal, along) if flat else via_row(grid, terminal, along)
    if contact_y is None:
        raise RouterError(f"the contact of {terminal.net} at x = {terminal.x / 1000:.3f} um "
                          "has no lane to be raised past")
    if flat:
        contact = via1(rules, x, contact_y, "x", "x")
    else:
        contact = via1(rules, x, contact_y, along)
    landing = contact[1]
    jog_half = grid.land_short // 2
    jog = Rect("Metal1", min(landing.x0, metal.x0), contact_y - jog_half,
               max(landing.x1, metal.x1), contact_y + jog_half)
    contact.append(jog)
    grown = [metal, landing, jog]
    if jog.y0 > metal.y1 or jog.y1 < metal.y0:
        riser = Rect("Metal1", metal.x0, min(metal.y1, jog.y1), metal.x1, max(metal.y0, jog.y0))
        contact.append(riser)
        grown.append(riser)

    # a jog below the least area grows a step at a time
    fixed = len(grown)
    grow = 0
    away = x >= terminal.x
    while union_area(grown) < rules.area("M1_d"):
        grow += rules.grid
        if tail == "side" and away:
            extra = Rect("Metal1", landing.x0, landing.y0, landing.x1 + grow, landing.y1)
        elif tail == "side":
            extra = Rect("Metal1", landing.x0 - grow, landing.y0, landing.x1, landing.y1)
        elif terminal.kind == "top":
            extra = Rect("Metal1", landing.x0, landing.y0 - grow, landing.x1, landing.y1)
        else:
            extra = Rect("Metal1", landing.x0, landing.y0, landing.x1, landing.y1 + grow)
        grown = grown[:fixed] + [extra]
    if grow:
        contact.append(grown[-1])
    return Branch(x, contact_y, contact, via1(rules, x, track_y),
                  grid.metal2_wire(x, contact_y, track_y, contact_y if flat else None))


def branch_options(grid, terminal, track_y):
    """Each branch a contact may take to track_y, on the Metal2 tracks within a jog,
    nearest first, and in every form on each track. A form whose Via1 would leave
    the lane no room is raised past it, and is tried as it is only after every
    other form of the track."""
    for x in sorted(grid.metal2_tracks, key=lambda value: abs(value - terminal.x)):
        if abs(x - terminal.x) > grid.jog:
            return
        blocking, raised = [], set()
        for along, tail in FORMS:
            if lane_row(grid, terminal, along) is None:
                yield branch(grid, x, track_y, terminal, along, tail)
                continue
            blocking.append((along, tail))
            if tail not in raised:
                raised.add(tail)
                yield branch(grid, x, track_y, terminal, along, tail, flat=True)
        for along, tail in blocking:
            yield branch(grid, x, track_y, terminal, along, tail)
