# ----------------------------------------------------------------------
# geometry.py    Distances, clash tests and the channel's wire shapes
# ----------------------------------------------------------------------

import math

from glean.primitives import Rect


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


def connected(rects):
    """Groups of rectangles joined by touching or overlapping."""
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
# Tracks and wire shapes
# ----------------------------------------------------------------------

class Grid:
    """The channel's Metal1 and Metal2 tracks, its lanes and the sizes of its wires.

    Trunks are as tall as a Via1 landing, so that landings and pads add no
    notch. A branch's jog reaches half a landing and a Metal1 width from its
    contact, and a gate pad may shift along x by up to shift.
    """

    def __init__(self, rules, tracks, metal2_tracks, lanes=()):
        self.rules = rules
        self.tracks = sorted(tracks)
        self.metal2_tracks = sorted(metal2_tracks)
        self.lanes = sorted(lanes)
        self.pitch = self.tracks[1] - self.tracks[0] if len(self.tracks) > 1 else 0
        self.pitch2 = (self.metal2_tracks[1] - self.metal2_tracks[0]
                       if len(self.metal2_tracks) > 1 else 0)

        self.wire = rules.via1_metal1[1]
        self.space1 = rules.M1_b
        self.space2 = rules.Mn_b
        self.space_via = rules.V1_b
        self.land_long, self.land_short = rules.via1_metal1
        self.cap_long, self.cap_short = rules.via1_metal2
        self.reach = self.land_long // 2
        self.poly_pad = rules.gate_pad
        self.jog = self.land_long // 2 + rules.M1_a
        self.shift = self.poly_pad // 2 + rules.Gat_a // 2 - rules.grid * 3

    def trunk_rect(self, y, left, right):
        half = self.wire // 2
        return Rect("Metal1", left - self.reach, y - half, right + self.reach, y + half)

    def wire_rect(self, y, x0, x1):
        half = self.wire // 2
        return Rect("Metal1", x0, y - half, x1, y + half)

    def metal2_wire(self, x, y0, y1, flat=None):
        """A vertical Metal2 wire covering both Via1 caps, grown to the least area.

        flat is the height of an end whose cap lies along x beside a lane.
        The wire stops at that cap's edge and grows at its other end only.
        """
        half = self.cap_short // 2
        low, high = min(y0, y1), max(y0, y1)
        low -= half if flat == low else self.cap_long // 2
        high += half if flat == high else self.cap_long // 2
        least = -(-self.rules.area("Mn_d") // (2 * half))
        if high - low < least:
            if flat == min(y0, y1):
                high += self.rules.snap_up(least - (high - low))
            elif flat == max(y0, y1):
                low -= self.rules.snap_up(least - (high - low))
            else:
                grow = self.rules.snap_up(-(-(least - (high - low)) // 2))
                low, high = low - grow, high + grow
        return Rect("Metal2", x - half, low, x + half, high)

    def spacing(self, rect):
        return {"Metal1": self.space1, "Metal2": self.space2, "Via1": self.space_via}[rect.layer]
