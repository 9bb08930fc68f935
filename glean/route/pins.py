# ----------------------------------------------------------------------
# pins.py    Metal2-free spans over pins, and pins widened to hold them
# ----------------------------------------------------------------------

from glean.route.geometry import connected
from glean.route.nets import RouterError, base


# ----------------------------------------------------------------------
# Spans (rule T7)
# ----------------------------------------------------------------------

def pin_metal(shapes, net, point):
    """The Metal1 of net joined to the access point by Metal1 alone."""
    x, y = point
    rects = [rect for other, rect in shapes if other is not None and base(other) == net
             and rect.layer == "Metal1"]
    for group in connected(rects):
        if any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1 for rect in group):
            return group
    return []


def runs(channel, metal, y):
    """The x intervals over which metal holds a whole landing's height on track y."""
    half = channel.wire // 2
    covered = sorted((rect.x0, rect.x1) for rect in metal
                     if rect.y0 <= y - half and rect.y1 >= y + half)
    merged = []
    for x0, x1 in covered:
        if merged and x0 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], x1)
        else:
            merged.append([x0, x1])
    return [tuple(run) for run in merged]


def blocks(channel, metal2, y):
    """The x intervals of Metal2 within the Metal2 spacing of a Via1 pad on track y."""
    reach = channel.cap_long // 2 + channel.space2
    return sorted((rect.x0, rect.x1) for rect in metal2
                  if rect.y0 < y + reach and rect.y1 > y - reach)


def gaps(x0, x1, blocked):
    """The parts of [x0, x1] that no blocked interval covers."""
    found, start = [], x0
    for b0, b1 in blocked + [(x1, x1)]:
        if b1 <= start:
            continue
        end = min(b0, x1)
        if end > start:
            found.append((start, end))
        start = max(start, b1)
        if start >= x1:
            break
    return found


def free_span(channel, metal, metal2):
    """The widest span along a Metal1 track over metal that no Metal2 comes near.

    Returns the width, the track and the span's ends, or a width of 0.
    """
    best = (0, None, None, None)
    for y in channel.tracks:
        blocked = blocks(channel, metal2, y)
        for x0, x1 in runs(channel, metal, y):
            for start, end in gaps(x0, x1, blocked):
                if end - start > best[0]:
                    best = (end - start, y, start, end)
    return best


def check_pin_spans(channel, route):
    """Every pin keeps the Metal2-free span of rule T7 over its own Metal1."""
    everything = channel.obstacles + route.shapes
    metal2 = [rect for _, rect in everything if rect.layer == "Metal2"]
    need = channel.rules.pin_span
    for net in channel.pin_nets:
        point = route.access.get(net)
        if point is None:
            raise RouterError(f"pin {net} has no access point")
        width, y, _, _ = free_span(channel, pin_metal(everything, net, point), metal2)
        if width < need:
            where = f" on the track at y = {y / 1000:.2f} um" if y is not None else ""
            raise RouterError(f"pin {net} keeps a Metal2-free span of {width / 1000:.3f} um"
                              f"{where}, under the {need / 1000:.3f} um of rule T7")


# ----------------------------------------------------------------------
# Widening
# ----------------------------------------------------------------------

def reach(channel, shapes, net, y, x0, x1):
    """How far a wire on track y may run left of x0 and right of x1 clear of other nets'
    Metal1, and half the Metal1 spacing inside the cell, or inside the Metal1 drawn
    where the channel has no width."""
    half, space = channel.wire // 2, channel.space1
    metal1 = [(other, rect) for other, rect in shapes if rect.layer == "Metal1"]
    if channel.width is None:
        left = min(rect.x0 for _, rect in metal1) + space // 2
        right = max(rect.x1 for _, rect in metal1) - space // 2
    else:
        left, right = space // 2, channel.width - space // 2
    for other, rect in metal1:
        if other is not None and base(other) == net:
            continue
        if rect.y0 >= y + half + space or rect.y1 <= y - half - space:
            continue
        if rect.x1 <= x0:
            left = max(left, rect.x1 + space)
        elif rect.x0 >= x1:
            right = min(right, rect.x0 - space)
        else:
            return None
    return left, right


def widen(channel, route, net):
    """Run the pin's Metal1 along a track until it holds the span of rule T7.

    The wire that adds least Metal1 is drawn, and returned, or None where
    the pin holds the span already or no track has room for it.
    """
    need = channel.rules.pin_span
    shapes = channel.obstacles + route.shapes
    metal2 = [rect for _, rect in shapes if rect.layer == "Metal2"]
    metal = pin_metal(shapes, net, route.access[net])
    if free_span(channel, metal, metal2)[0] >= need:
        return None
    best = None
    for y in channel.tracks:
        blocked = blocks(channel, metal2, y)
        for x0, x1 in runs(channel, metal, y):
            limits = reach(channel, shapes, net, y, x0, x1)
            if limits is None or limits[0] > x0 or limits[1] < x1:
                continue
            for g0, g1 in gaps(limits[0], limits[1], blocked):
                if g1 - g0 < need:
                    continue
                for start in (g0, g1 - need, min(max(x0, g0), g1 - need),
                              min(max(x1 - need, g0), g1 - need)):
                    low, high = min(start, x0), max(start + need, x1)
                    cost = (high - low) - (x1 - x0)
                    if best is None or (cost, y, low) < best[:3]:
                        best = (cost, y, low, high)
    if best is None:
        return None
    _, y, low, high = best
    rect = channel.wire_rect(y, low, high)
    route.add(net, rect)
    return rect
