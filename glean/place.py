# ----------------------------------------------------------------------
# place.py    Device rows at the rule pitch, routed into a cell
# ----------------------------------------------------------------------

from glean import describe, primitives
from glean.cell import Cell, CellError, nm
from glean.primitives import Rect
from glean.route.nets import Settings, Terminal
from glean.route.router import Router

# the supply that a source on each row's diffusion ties to
ROW_SUPPLY = {"p": "VDD", "n": "VSS"}


class Gate:
    """A poly column. p and n name the gate net of the P and N device, or None."""

    def __init__(self, p=None, n=None, wp=None, wn=None, length=130):
        if p is None and n is None:
            raise CellError("a gate column needs a P or an N device")
        self.p, self.n = p, n
        self.w = {"p": wp, "n": wn}
        self.length = length

    def net(self, row):
        return self.p if row == "p" else self.n


class Diff:
    """A diffusion column between gates.

    p and n each name the net of the contacted diffusion, None where the
    row has none, or a (left, right) pair where the row's diffusion breaks.
    count gives the contacts of each row's column, and pad widens the column.
    """

    def __init__(self, p=None, n=None, count_p=1, count_n=1, pad=0):
        self.p, self.n = p, n
        self.count = {"p": count_p, "n": count_n}
        self.pad = pad

    def net(self, row):
        return self.p if row == "p" else self.n


class Placement:
    """Slots placed left to right, with each row's devices, contacts and gates."""

    def __init__(self, cell, slots, start):
        self.cell = cell
        self.rules = cell.rules
        self.slots = list(slots)
        if not self.slots or not isinstance(self.slots[0], Diff) or \
                not isinstance(self.slots[-1], Diff):
            raise CellError(f"{cell.name}: the slots must begin and end with a diffusion")
        for left, right in zip(self.slots, self.slots[1:]):
            if isinstance(left, Gate) == isinstance(right, Gate):
                raise CellError(f"{cell.name}: diffusions and gates must alternate")
        self.check_devices()
        self.anchor = self.anchors()
        self.devices = []
        self.contacts = []
        self.gates = []
        self.right = start
        self.place(start)

    def check_devices(self):
        """Every device's width and length on the grid and no less than the rules allow."""
        rules = self.rules
        least = {"width": rules.least_contacted_width, "length": rules.Gat_a}
        for index, slot in enumerate(self.slots):
            if not isinstance(slot, Gate):
                continue
            for row in ("p", "n"):
                net = slot.net(row)
                if net is None:
                    continue
                device = f"{self.cell.name}: the {row.upper()} device of slot {index} (gate {net})"
                if slot.w[row] is None:
                    raise CellError(f"{device} has no width")
                for what, value in (("width", slot.w[row]), ("length", slot.length)):
                    if not isinstance(value, int) or value % rules.grid:
                        raise CellError(f"{device} has a {what} of {value} nm, off the "
                                        f"{rules.grid} nm grid")
                    if value < least[what]:
                        raise CellError(f"{device} has a {what} of {value / 1000:.3f} um, "
                                        f"below the least {least[what] / 1000:.3f} um")

    # ------------------------------------------------------------------
    # Row limits from the frame
    # ------------------------------------------------------------------

    def anchors(self):
        """The N Activ bottom and P Activ top that keep contacts clear of the rails."""
        rules, t = self.rules, self.cell.template
        half = nm(t["rails"]["width"]) // 2
        rail_top = nm(t["rails"]["vss_y"]) + half
        rail_bottom = nm(t["rails"]["vdd_y"]) - half
        bands = sorted((nm(bottom), nm(top)) for bottom, top in t["psd"]["bands"])
        well = nm(t["nwell"]["bottom"])

        # gates keep pSD.i inside the P band and pSD.j clear of the tie band
        n_bottom = max(rail_top + rules.M1_b + rules.M1_c1 - rules.Cnt_c, bands[0][1] + rules.pSD_j)
        p_top = min(rail_bottom - rules.M1_b - rules.M1_c1 + rules.Cnt_c, bands[-1][1] - rules.pSD_i)
        return {"n": n_bottom, "p": p_top,
                "n_top_limit": min(well - rules.NW_d, bands[-1][0] - rules.pSD_d),
                "p_bottom_limit": max(well + rules.NW_c, bands[-1][0] + rules.pSD_i)}

    def extent(self, row, width):
        """Bottom and top of a device's Activ in its row."""
        if row == "n":
            bottom, top = self.anchor["n"], self.anchor["n"] + width
            if top > self.anchor["n_top_limit"]:
                raise CellError(f"{self.cell.name}: an N device of {width / 1000:.3f} um "
                                f"reaches past the NWell spacing")
        else:
            bottom, top = self.anchor["p"] - width, self.anchor["p"]
            if bottom < self.anchor["p_bottom_limit"]:
                raise CellError(f"{self.cell.name}: a P device of {width / 1000:.3f} um "
                                f"reaches past the NWell enclosure")
        return bottom, top

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def kind(self, index, row):
        """What a diffusion slot is in one row: mid, left (gate on its left), right, break or none."""
        slot = self.slots[index]
        net = slot.net(row)
        left = index > 0 and self.slots[index - 1].net(row) is not None
        right = index < len(self.slots) - 1 and self.slots[index + 1].net(row) is not None
        if net is None:
            if left or right:
                raise CellError(f"{self.cell.name}: slot {index} has a {row.upper()} gate beside "
                                f"it but no {row.upper()} diffusion")
            return "none"
        if isinstance(net, tuple):
            return "break"
        if left and right:
            return "mid"
        if left:
            return "left"
        if right:
            return "right"
        raise CellError(f"{self.cell.name}: slot {index} has a {row.upper()} diffusion and no gate")

    def width(self, index):
        rules = self.rules
        slot = self.slots[index]
        if isinstance(slot, Gate):
            return slot.length
        end = rules.Cnt_f + rules.Cnt_a + rules.Cnt_c
        need = 0
        for row in ("p", "n"):
            kind = self.kind(index, row)
            if kind == "mid":
                need = max(need, rules.contacted_gap)
            elif kind in ("left", "right"):
                need = max(need, end)
            elif kind == "break":
                need = max(need, 2 * end + rules.Act_b)
        return need + slot.pad

    def place(self, start):
        rules = self.rules
        half_cut = rules.Cnt_a // 2
        cursor = start
        positions = []
        for index in range(len(self.slots)):
            width = self.width(index)
            positions.append((cursor, cursor + width))
            cursor += width
        self.right = cursor

        # contacts
        for index, slot in enumerate(self.slots):
            if isinstance(slot, Gate):
                continue
            x0, x1 = positions[index]
            for row in ("p", "n"):
                kind = self.kind(index, row)
                net = slot.net(row)
                if kind == "none":
                    continue
                places = []
                if kind == "mid":
                    places.append((net, (x0 + x1) // 2))
                if kind in ("left", "break"):
                    left_net = net[0] if kind == "break" else net
                    places.append((left_net, x0 + rules.Cnt_f + half_cut))
                if kind in ("right", "break"):
                    right_net = net[1] if kind == "break" else net
                    places.append((right_net, x1 - rules.Cnt_f - half_cut))
                for place_net, x in places:
                    self.contacts.append({"row": row, "net": place_net, "x": x, "index": index,
                                          "count": slot.count[row]})

        # devices: Activ from the middle of a shared diffusion, or from the end
        for index, slot in enumerate(self.slots):
            if not isinstance(slot, Gate):
                continue
            gx0, gx1 = positions[index]
            for row in ("p", "n"):
                net = slot.net(row)
                if net is None:
                    continue
                width = slot.w[row]
                bottom, top = self.extent(row, width)
                x0 = self.edge(index - 1, row, positions, "left")
                x1 = self.edge(index + 1, row, positions, "right")

                # the wider of two devices keeps Act.c past its gate in a shared diffusion
                for side, neighbour in ((0, index - 2), (1, index + 2)):
                    if 0 <= neighbour < len(self.slots):
                        other = self.slots[neighbour]
                        if other.net(row) is not None and (other.w[row] or 0) < width:
                            if side == 0 and self.kind(index - 1, row) == "mid":
                                x0 = min(x0, gx0 - rules.Act_c)
                            if side == 1 and self.kind(index + 1, row) == "mid":
                                x1 = max(x1, gx1 + rules.Act_c)
                self.devices.append({"row": row, "gate": net, "x0": x0, "x1": x1,
                                     "y0": bottom, "y1": top, "index": index,
                                     "gx0": gx0, "gx1": gx1, "length": slot.length, "w": width})
            self.gates.append({"index": index, "x": (gx0 + gx1) // 2, "x0": gx0, "x1": gx1,
                               "p": slot.p, "n": slot.n})

    def edge(self, index, row, positions, side):
        """The Activ edge a device takes inside the diffusion slot at index."""
        rules = self.rules
        x0, x1 = positions[index]
        kind = self.kind(index, row)
        end = rules.Cnt_f + rules.Cnt_a + rules.Cnt_c
        if kind == "mid":
            return (x0 + x1) // 2
        if side == "left":
            # the slot lies left of the gate, so the Activ starts inside it
            if kind == "break":
                return x1 - end
            return x1 - end if kind == "right" else x0
        if kind == "break":
            return x0 + end
        return x0 + end if kind == "left" else x1

    # ------------------------------------------------------------------
    # Pad ranges
    # ------------------------------------------------------------------

    def pad_range(self, gate):
        """Lowest and highest pad centre that keeps the pad Gat.d clear of its own Activ.

        Neighbouring Activ is left to the router, which shifts a pad along x
        to clear it.
        """
        rules = self.rules
        half = rules.gate_pad // 2
        own = [d for d in self.devices if d["index"] == gate["index"]]
        n_top = max([d["y1"] for d in own if d["row"] == "n"], default=self.anchor["n"])
        p_bottom = min([d["y0"] for d in own if d["row"] == "p"], default=self.anchor["p"])
        return n_top + rules.Gat_d + half, p_bottom - rules.Gat_d - half


class RowCell(Cell):
    """A routed row cell: the frame, a placement of device rows and the router's wiring."""

    def __init__(self, name, sites, slots, start, pin_nets, template=None, settings=Settings()):
        super().__init__(name, sites, template)
        self.placement = Placement(self, slots, start)
        if self.placement.right > self.width:
            raise CellError(f"{name}: the devices end at {self.placement.right / 1000:.3f} um, "
                            f"past the {self.width / 1000:.3f} um outline")
        self.pin_nets = list(pin_nets)
        self.settings = settings
        self.table = None
        self.route = None

    def channel(self):
        """Metal1 tracks between the rails' clearances, and Metal2 tracks inside the cell."""
        t, rules = self.template, self.rules
        tracks = t["tracks"]
        pitch1, offset1 = nm(tracks["Metal1"]["pitch"]), nm(tracks["Metal1"]["offset"])
        pitch2, offset2 = nm(tracks["Metal2"]["pitch"]), nm(tracks["Metal2"]["offset"])
        (_, vss), (_, vdd) = self.rails()
        trunk = rules.via1_metal1[1] // 2
        low = vss.y1 + rules.M1_b + trunk
        high = vdd.y0 - rules.M1_b - trunk
        first = -(-(low - offset1) // pitch1)
        rows = [offset1 + k * pitch1 for k in range(first, (high - offset1) // pitch1 + 1)]
        columns = [offset2 + k * pitch2 for k in range(1, (self.width - offset2) // pitch2 + 1)
                   if offset2 + k * pitch2 < self.width]
        return rows, columns

    def layout(self):
        """The router and its terminals, and the shapes that routing leaves as they are."""
        rules, placement = self.rules, self.placement
        rows, columns = self.channel()
        shapes = []
        terminals = []

        # contacts, with power straps to the rails
        for contact in placement.contacts:
            device = next(d for d in placement.devices if d["row"] == contact["row"] and
                          d["x0"] <= contact["x"] <= d["x1"])
            end = "top" if contact["row"] == "p" else "bottom"
            cuts, metal = primitives.contact_column(rules, contact["x"], device["y0"], device["y1"],
                                                    contact["count"], end)
            shapes.extend((None, cut) for cut in cuts if cut.layer == "Cont")
            net = contact["net"]
            shapes.append((net, metal))
            if net in ROW_SUPPLY.values():
                if net != ROW_SUPPLY[contact["row"]]:
                    raise CellError(f"{self.name}: {net} on a {contact['row'].upper()} diffusion")
                if contact["row"] == "p":
                    strap = Rect("Metal1", metal.x0, metal.y0, metal.x1, self.height)
                else:
                    strap = Rect("Metal1", metal.x0, 0, metal.x1, metal.y1)
                shapes.append((net, strap))
            else:
                terminals.append(Terminal(net, contact["x"], end, metal))

        # Activ and gate poly over it
        for device in placement.devices:
            shapes.append((None, Rect("Activ", device["x0"], device["y0"],
                                      device["x1"], device["y1"])))
        for gate in placement.gates:
            low, high = placement.pad_range(gate)
            lines = {}
            for row in ("p", "n"):
                if gate[row] is not None:
                    device = next(d for d in placement.devices
                                  if d["row"] == row and d["index"] == gate["index"])
                    lines[row] = (device["y0"] - rules.Gat_c, device["y1"] + rules.Gat_c)
            if gate["p"] is not None and gate["p"] == gate["n"]:
                shapes.append((gate["p"], Rect("GatPoly", gate["x0"], lines["n"][0],
                                               gate["x1"], lines["p"][1])))
                terminals.append(Terminal(gate["p"], gate["x"], "gate", pad_range=(low, high)))
                continue
            for row in ("p", "n"):
                if gate[row] is None:
                    continue
                y0, y1 = lines[row]
                shapes.append((gate[row], Rect("GatPoly", gate["x0"], y0, gate["x1"], y1)))
                reach = y0 if row == "p" else y1
                terminals.append(Terminal(gate[row], gate["x"], "gate", gate_part=row,
                                          pad_range=(low, high),
                                          line=(gate["x0"], gate["x1"], reach)))

        # a horizontal Metal2 wire next to each rail's band of rule T9, for a cell
        # whose Metal2 cuts may take it
        rails = [(net, (rect.y0 + rect.y1) // 2) for net, rect in self.rails()]
        margin = rules.rail_band + rules.via1_metal2[1] // 2
        lanes = (margin, self.height - margin) if self.settings.cuts else ()
        router = Router(rules, rows, columns, self.rails() + shapes, self.pin_nets, lanes,
                        self.settings, self.width, rails)
        return router, terminals, shapes

    def density(self):
        """The density table of the placed channel, before any routing."""
        router, terminals, _ = self.layout()
        return router.channel.density_table(terminals)

    def build(self):
        """Route the cell, draw it and return it."""
        rules = self.rules
        router, terminals, shapes = self.layout()
        self.table = router.channel.density_table(terminals)
        self.route = route = router.route(terminals)
        self.add([rect for _, rect in shapes + route.shapes])

        # pins on the trunk's track, or on the strap that carries the access point,
        # labelled at the access point
        for net in self.pin_nets:
            x, y = route.access[net]
            metal = [rect for other, rect in route.shapes if other == net and rect.layer == "Metal1"
                     and rect.y0 <= y <= rect.y1]
            found = [rect for rect in metal if rect.height <= rules.via1_metal1[1]]
            if net in route.straps:
                reach = rules.via1_metal1[0] // 2
                found += [rect for rect in metal if rect not in found
                          and rect.x0 <= x + reach and x - reach <= rect.x1]
            for rect in found:
                self.pin(net, rect, (x, y) if rect.x0 <= x <= rect.x1 else None)
        return self

    # ------------------------------------------------------------------
    # Report
    # ------------------------------------------------------------------

    def density_report(self, table):
        """The density table, a line a column with each column over capacity marked,
        and the worst column against its free tracks."""
        lines = [f"{self.name}: channel density by column (x um: trunks / free tracks)"]
        for x, crossing, capacity in table:
            mark = "  over" if len(crossing) > capacity else ""
            lines.append(f"  {x / 1000:7.3f}  {len(crossing)} / {capacity}{mark}  "
                         f"{' '.join(crossing)}")
        worst = max((len(crossing) - capacity for _, crossing, capacity in table), default=0)
        if worst > 0:
            lines.append(f"{self.name}: {worst} trunks over the free Metal1 tracks at the "
                         f"densest column, which the router relieves with up to "
                         f"{self.settings.cuts} Metal2 cuts")
        else:
            lines.append(f"{self.name}: every column fits the free Metal1 tracks")
        return lines

    def report(self):
        """Density, trunks, branches and Metal2 cuts, one line each."""
        route = self.route
        lines = self.density_report(self.table)
        lines.append(f"{self.name}: routed on track assignment {route.tries}")
        for trunk in route.trunks:
            lines.append(f"  trunk {trunk.net} on y = {trunk.track / 1000:.2f} um from "
                         f"{trunk.x0 / 1000:.3f} to {trunk.x1 / 1000:.3f} um")
        for net, x, terminal_x in route.branches:
            lines.append(f"  branch {net} on Metal2 x = {x / 1000:.2f} um for the contact at "
                         f"{terminal_x / 1000:.3f} um")
        for net, rect in route.widened:
            lines.append(f"  pin {net} widened on y = {(rect.y0 + rect.y1) / 2000:.2f} um from "
                         f"{rect.x0 / 1000:.3f} to {rect.x1 / 1000:.3f} um for rule T7")
        _, tracks = self.channel()
        cuts = [("jumper" if x0 == x1 else "bridge", net, x0, x1) for net, x0, x1, _ in route.jumpers]
        cuts += [("piece", net, x0, x1) for net, x0, x1, _ in route.pieces]
        for what, net, x0, x1 in cuts:
            crossed = sum(1 for x in tracks if min(x0, x1) <= x <= max(x0, x1))
            lines.append(f"  Metal2 {what} of {net} from x = {min(x0, x1) / 1000:.2f} to "
                         f"{max(x0, x1) / 1000:.2f} um, on {crossed} Metal2 tracks")
        return lines


def routed(generator, sites, slots, start, template, settings=Settings()):
    """The row cell that a generator draws, routed, with the signal pins of the
    description beside the generator."""
    cell = describe.beside(generator)
    return RowCell(cell.name, sites, slots, start, cell.signals(), template, settings).build()
