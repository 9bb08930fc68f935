# ----------------------------------------------------------------------
# primitives.py    MOS, tie, contact and via drawing primitives
# ----------------------------------------------------------------------

import math


class PrimitiveError(ValueError):
    """A device or stack that the rules do not allow."""


class Rect:
    """An axis-aligned rectangle on a named kit layer, in nanometres."""

    def __init__(self, layer, x0, y0, x1, y1):
        self.layer = layer
        self.x0, self.y0 = min(x0, x1), min(y0, y1)
        self.x1, self.y1 = max(x0, x1), max(y0, y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def __repr__(self):
        return f"Rect({self.layer}, {self.x0}, {self.y0}, {self.x1}, {self.y1})"


class Rules:
    """The kit's rule values in integer nanometres, with derived pitches."""

    def __init__(self, template):
        values = template["rules"]
        self.values = values
        self.nm = {key: round(value * 1000) for key, value in values.items()
                   if isinstance(value, (int, float))}
        self.grid = self.nm["grid"]
        landing = template["via1"]["metal1"]
        self.via1_metal1 = (round(landing[0] * 1000), round(landing[1] * 1000))
        cap = template["via1"]["metal2"]
        self.via1_metal2 = (round(cap[0] * 1000), round(cap[1] * 1000))
        self.via1_cut = round(template["via1"]["cut"] * 1000)
        self.platform_pitch2 = round(template["platform"]["Metal2"]["pitch"] * 1000)

    def area(self, name):
        """An area rule in square nanometres."""
        return round(self.__dict__["values"][name] * 1e6)

    def __getattr__(self, name):
        try:
            return self.__dict__["nm"][name]
        except KeyError:
            raise AttributeError(name) from None

    # ------------------------------------------------------------------
    # Derived dimensions
    # ------------------------------------------------------------------

    @property
    def pin_span(self):
        """Metal2-free span over a pin that holds a detailed router's access point
        at every phase of the platform's Metal2 grid: a half-track step of the
        grid, a Via1 Metal2 pad and its spacing on both sides."""
        return self.platform_pitch2 // 2 + self.via1_metal2[1] + 2 * self.Mn_b

    @property
    def rail_band(self):
        """Rule T9: the distance from a rail's centre line within which no cell Metal2
        may lie, because the power grid's via stacks put a Via1 Metal2 pad, in either
        orientation, on the rail wherever a stripe crosses it."""
        return max(self.via1_metal2) // 2 + self.Mn_b

    @property
    def contacted_gap(self):
        """Diffusion between two gates that holds a contact column."""
        return 2 * self.Cnt_f + self.Cnt_a

    @property
    def contacted_end(self):
        """Diffusion past the last gate that holds a contact column."""
        return max(self.Act_c, self.Cnt_f + self.Cnt_a + self.Cnt_c)

    @property
    def contact_pitch(self):
        return self.Cnt_a + self.Cnt_b

    @property
    def least_contacted_width(self):
        return max(self.Act_a, self.Cnt_a + 2 * self.Cnt_c)

    @property
    def gate_pad(self):
        return self.Cnt_a + 2 * self.Cnt_d

    def on_grid(self, value):
        return value % self.grid == 0

    def snap_up(self, value):
        return math.ceil(value / self.grid) * self.grid


def _check_grid(rules, what, *values):
    for value in values:
        if not rules.on_grid(value):
            raise PrimitiveError(f"{what}: {value / 1000:.4f} um is off the "
                                 f"{rules.grid / 1000} um grid")


# ----------------------------------------------------------------------
# Contact and via stacks
# ----------------------------------------------------------------------

def contact_count(rules, span):
    """Contacts that fit in a diffusion of this span, with Activ enclosure."""
    room = span - 2 * rules.Cnt_c
    if room < rules.Cnt_a:
        return 0
    return (room - rules.Cnt_a) // rules.contact_pitch + 1


def contact_column(rules, x, y0, y1, count=None, end=None):
    """Cont cuts centred on x inside the diffusion span y0 to y1, with Metal1.

    end is None to spread the cuts over the span, "top" or "bottom" to pack
    them against that end so the rest of the span stays free of Metal1.
    """
    most = contact_count(rules, y1 - y0)
    if most == 0:
        raise PrimitiveError(f"contact column: a {(y1 - y0) / 1000:.3f} um diffusion holds no "
                             f"contact (Cnt.a {rules.Cnt_a / 1000} + 2 x Cnt.c {rules.Cnt_c / 1000})")
    count = most if count is None else count
    if not 1 <= count <= most:
        raise PrimitiveError(f"contact column: {count} contacts asked, {most} fit")
    half = rules.Cnt_a // 2
    length = count * rules.Cnt_a + (count - 1) * rules.Cnt_b
    if end == "top":
        first = y1 - rules.Cnt_c - length
    elif end == "bottom":
        first = y0 + rules.Cnt_c
    elif end is None:
        first = y0 + rules.snap_up((y1 - y0 - length) // 2 - rules.grid // 2)
        first = max(first, y0 + rules.Cnt_c)
    else:
        raise PrimitiveError(f"contact column: end must be top or bottom, not {end}")
    shapes = []
    for index in range(count):
        bottom = first + index * rules.contact_pitch
        shapes.append(Rect("Cont", x - half, bottom, x + half, bottom + rules.Cnt_a))
    metal = Rect("Metal1", x - half, first - rules.M1_c1, x + half,
                 first + length + rules.M1_c1)
    shapes.append(metal)
    return shapes, metal


def gate_contact(rules, x, y, metal_along="x"):
    """A poly pad with one Cont and its Metal1, centred on (x, y)."""
    half_pad = rules.gate_pad // 2
    half = rules.Cnt_a // 2
    pad = Rect("GatPoly", x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    cut = Rect("Cont", x - half, y - half, x + half, y + half)
    if metal_along == "x":
        metal = Rect("Metal1", x - half - rules.M1_c1, y - half, x + half + rules.M1_c1, y + half)
    else:
        metal = Rect("Metal1", x - half, y - half - rules.M1_c1, x + half, y + half + rules.M1_c1)
    return [pad, cut, metal], pad, metal


def via1(rules, x, y, metal1_along="x", metal2_along="y"):
    """A Via1 cut with its Metal1 landing and Metal2 cap, centred on (x, y).

    The cap lies along y by default, along the kit's vertical Metal2 tracks.
    """
    half = rules.via1_cut // 2
    long1, short1 = (value // 2 for value in rules.via1_metal1)
    long2, short2 = (value // 2 for value in rules.via1_metal2)
    if metal1_along == "x":
        landing = Rect("Metal1", x - long1, y - short1, x + long1, y + short1)
    else:
        landing = Rect("Metal1", x - short1, y - long1, x + short1, y + long1)
    if metal2_along == "x":
        cap = Rect("Metal2", x - long2, y - short2, x + long2, y + short2)
    else:
        cap = Rect("Metal2", x - short2, y - long2, x + short2, y + long2)
    return [Rect("Via1", x - half, y - half, x + half, y + half), landing, cap]


# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

class Mos:
    """One straight-gate transistor with ng fingers, as drawn."""

    def __init__(self, kind, w, l, ng):
        self.kind = kind
        self.w, self.l, self.ng = w, l, ng
        self.shapes = []
        self.active = None
        self.gates = []
        self.diffusions = []

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "nmos" else "sg13_lv_pmos"


def mos(rules, kind, x, y, w, l, ng=1, contacts=None, count=None, end=None):
    """Draw sg13_lv_nmos or sg13_lv_pmos with vertical gates.

    x is the left edge of the Activ and y its bottom edge. contacts names,
    for each of the ng + 1 diffusions from left to right, whether it gets a
    contact column. count and end pass to contact_column.
    """
    if kind not in ("nmos", "pmos"):
        raise PrimitiveError(f"mos: kind must be nmos or pmos, not {kind}")
    if ng < 1:
        raise PrimitiveError(f"mos: ng must be at least 1, not {ng}")
    contacts = [True] * (ng + 1) if contacts is None else list(contacts)
    if len(contacts) != ng + 1:
        raise PrimitiveError(f"mos: {ng} fingers have {ng + 1} diffusions, "
                             f"{len(contacts)} contact flags given")
    _check_grid(rules, "mos", x, y, w, l)
    least = rules.least_contacted_width if any(contacts) else rules.Act_a
    if w < least:
        raise PrimitiveError(f"mos: w = {w / 1000:.3f} um is below the least width "
                             f"{least / 1000:.3f} um (Act.a, or Cnt.a + 2 x Cnt.c with contacts)")
    if l < rules.Gat_a:
        raise PrimitiveError(f"mos: l = {l / 1000:.3f} um is below Gat.a "
                             f"{rules.Gat_a / 1000:.3f} um")

    device = Mos(kind, w, l, ng)
    widths = []
    for index, contacted in enumerate(contacts):
        end_region = index in (0, ng)
        if contacted:
            widths.append(rules.contacted_end if end_region else rules.contacted_gap)
        else:
            widths.append(rules.Act_c if end_region else rules.Gat_b)

    # gates and diffusions
    cursor = x
    for index, width in enumerate(widths):
        centre = cursor + width // 2

        # end columns keep Cnt.f to their gate, the spare goes outwards
        if contacts[index] and index == 0:
            centre = cursor + width - rules.Cnt_f - rules.Cnt_a // 2
        elif contacts[index] and index == ng:
            centre = cursor + rules.Cnt_f + rules.Cnt_a // 2
        metal = None
        if contacts[index]:
            shapes, metal = contact_column(rules, centre, y, y + w, count, end)
            device.shapes.extend(shapes)
        device.diffusions.append({"x": centre, "metal": metal})
        cursor += width
        if index < ng:
            poly = Rect("GatPoly", cursor, y - rules.Gat_c, cursor + l, y + w + rules.Gat_c)
            device.shapes.append(poly)
            device.gates.append({"x": cursor + l // 2, "poly": poly})
            cursor += l
    device.active = Rect("Activ", x, y, cursor, y + w)
    device.shapes.insert(0, device.active)
    return device


# ----------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------

def tie(rules, kind, x0, x1, y0, y1, contact_x):
    """ptap1 or ntap1: a tie Activ strip with one contact at each x given.

    The implant and the well come from the row-cell frame.
    """
    if kind not in ("ptap1", "ntap1"):
        raise PrimitiveError(f"tie: kind must be ptap1 or ntap1, not {kind}")
    _check_grid(rules, "tie", x0, x1, y0, y1, *contact_x)
    if y1 - y0 < rules.least_contacted_width:
        raise PrimitiveError(f"tie: a {(y1 - y0) / 1000:.3f} um strip holds no contact")
    half = rules.Cnt_a // 2
    middle = y0 + (y1 - y0) // 2 // rules.grid * rules.grid
    shapes = [Rect("Activ", x0, y0, x1, y1)]
    for x in contact_x:
        if x - half < x0 + rules.Cnt_c or x + half > x1 - rules.Cnt_c:
            raise PrimitiveError(f"tie: contact at {x / 1000:.3f} um lies outside the strip")
        shapes.append(Rect("Cont", x - half, middle - half, x + half, middle + half))
    return shapes
