# ----------------------------------------------------------------------
# router.py    Channel router for one row cell
# ----------------------------------------------------------------------

import collections
import itertools

from glean.route.assign import plans
from glean.route.branches import lane_row, via_row
from glean.route.channel import Channel, cycle
from glean.route.check import check_route
from glean.route.cuts import break_cycle
from glean.route.draw import draw
from glean.route.nets import Conflict, RouteFailure, RouterError, Settings, group

# the channel's nets with cycles broken, its straps, constraint edges and
# terminal columns, the heights of the contacts' Via1, and the column pairs
# whose contacts branch on two Metal2 tracks
Prepared = collections.namedtuple("Prepared", "nets straps edges columns via_rows crossed")


class Router:
    """Left-edge channel router with a vertical constraint graph.

    Trunks lie on Metal1 tracks. A contact reaches its trunk by a Metal1
    stub where the stub crosses no other net, and otherwise by a Metal2
    branch on the nearest free Metal2 track, reached by a short Metal1 jog
    and joined by Via1 at both ends. A gate's pad sits on its net's trunk.
    """

    def __init__(self, rules, tracks, metal2_tracks, obstacles=(), pin_nets=(), lanes=(),
                 settings=Settings(), width=None, rails=()):
        self.channel = Channel(rules, tracks, metal2_tracks, obstacles, pin_nets, lanes, width,
                               rails)
        self.settings = settings

    def prepare(self, terminals):
        """The channel's nets, straps, constraint edges and columns, with cycles broken."""
        channel = self.channel
        grouped = group(terminals)

        # a horizontal Metal2 wire at a Via1 row meets only the branches of that row
        via_rows = sorted({via_row(channel, t, along) for t in terminals
                           if t.kind in ("top", "bottom") for along in ("x", "y")} |
                          {lane_row(channel, t, along) for t in terminals
                           if t.kind in ("top", "bottom") for along in ("x", "y")} - {None})

        # single-column nets take a strap and no trunk
        straps = {net: members for net, members in grouped.items()
                  if channel.takes_strap(net, members, grouped)}
        nets = {net: members for net, members in grouped.items() if net not in straps}
        columns = [t.x for t in terminals]

        # doglegs, Metal2 pieces and jumpers break cycles, one net of a cycle at a time
        crossed = frozenset()
        edges = channel.constraints(nets, crossed)
        for _ in range(2 * len(terminals)):
            loop = cycle(edges)
            if loop is None:
                break
            nets, crossed = break_cycle(channel, nets, loop, crossed)
            edges = channel.constraints(nets, crossed)
        if cycle(edges):
            raise RouterError(f"constraint cycles remain after {2 * len(terminals)} cuts")
        return Prepared(nets, straps, edges, columns, via_rows, crossed)

    def route(self, terminals, prepared=None):
        """Route every signal net and return the Route, or raise RouterError.

        The left-edge assignment is drawn first, then the search's next
        ones, up to the settings' count. A draw that fails on a stub teaches
        the assignment, which then starts again.
        """
        channel, settings = self.channel, self.settings
        nets, straps, edges, columns, via_rows, crossed = prepared or self.prepare(terminals)
        failures, learned, fewest = [], [], None
        current = plans(channel, settings, nets, edges, columns, crossed, learned)
        while len(failures) < settings.tries:
            try:
                plan, placed = next(current)
            except StopIteration:
                break
            except RouterError:
                if not failures:
                    raise
                break
            try:
                route = draw(channel, settings, via_rows, plan, straps, placed)
                check_route(channel, route)
            except Conflict as conflict:
                failures.append(str(conflict))
                fewest = min(conflict.count, fewest or conflict.count)

                # the lesson is kept only where some assignment still obeys it
                new = [item for item in conflict.learned if item not in learned]
                if new:
                    taught = plans(channel, settings, nets, edges, columns, crossed,
                                   learned + new)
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
            route.tries = len(failures) + 1
            return route
        reasons = sorted(set(failures), key=failures.index)
        raise RouteFailure(f"no route in {len(failures)} track assignments, for {len(reasons)} "
                           f"reasons; the first failed with: {failures[0]}"
                           + "".join(f"\n  also: {reason}" for reason in reasons[1:4]), fewest)
