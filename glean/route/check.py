# ----------------------------------------------------------------------
# check.py    Spacing and least-area check of what was drawn
# ----------------------------------------------------------------------

from glean.route.geometry import connected, distance, union_area
from glean.route.nets import RouterError
from glean.route.pins import check_pin_spans


def where(what, a, b):
    return (f"{what} at ({a.x0 / 1000:.3f}, {a.y0 / 1000:.3f}) and "
            f"({b.x0 / 1000:.3f}, {b.y0 / 1000:.3f})")


def check_rail_band(channel, route):
    """Rule T9: no Metal2 of the route or of the cell's own shapes within the band of
    a rail's centre line, the closest shape named."""
    band = channel.rules.rail_band
    pads = [rect for _, rect in channel.rail_pads]
    worst = None
    for net, rect in channel.obstacles + route.shapes:
        if rect.layer != "Metal2" or any(rect is pad for pad in pads):
            continue
        for rail, y in channel.rails:
            gap = 0 if rect.y0 <= y <= rect.y1 else min(abs(rect.y0 - y), abs(rect.y1 - y))
            if gap < band and (worst is None or gap < worst[0]):
                worst = (gap, net, rect, rail)
    if worst:
        gap, net, rect, rail = worst
        raise RouterError(f"rule T9: Metal2 of {net} at ({rect.x0 / 1000:.3f}, "
                          f"{rect.y0 / 1000:.3f}) lies {gap / 1000:.3f} um from the {rail} "
                          f"rail's centre line, within the {band / 1000:.3f} um band of the "
                          "power grid's Via1 pads")


def check_route(channel, route):
    """Rule T9, spacing between nets, Via1 spacing, least areas and pin spans, on the
    route and obstacles."""
    rules = channel.rules
    check_rail_band(channel, route)
    everything = channel.obstacles + route.shapes
    limits = {"Metal1": channel.space1, "Metal2": channel.space2, "Via1": channel.space_via,
              "GatPoly": rules.Gat_b}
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
                    raise RouterError(where("Via1 spacing", rect, other))
                continue
            if other_net != net and distance(rect, other) < space:
                raise RouterError(where(f"{rect.layer} spacing between {net} and {other_net}",
                                        rect, other))

    # each connected shape of a net against the least area
    for layer, rule in (("Metal1", "M1_d"), ("Metal2", "Mn_d")):
        by_net = {}
        for net, rect in everything:
            if rect.layer == layer:
                by_net.setdefault(net, []).append(rect)
        for net, rects in by_net.items():
            for shape in connected(rects):
                if union_area(shape) < rules.area(rule):
                    box = shape[0]
                    raise RouterError(f"{layer} shape of {net} at ({box.x0 / 1000:.3f}, "
                                      f"{box.y0 / 1000:.3f}) is below the least area "
                                      f"{rules.values[rule]} um2")
    check_pin_spans(channel, route)

