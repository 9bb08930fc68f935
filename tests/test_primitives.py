# ----------------------------------------------------------------------
# test_primitives.py    MOS, tie and via shapes against the rules
# ----------------------------------------------------------------------

import pytest

from glean import primitives
from glean.primitives import PrimitiveError


def on_layer(shapes, layer):
    return [shape for shape in shapes if shape.layer == layer]


def columns(shapes):
    """Cont cuts grouped by their centre x."""
    found = {}
    for cut in on_layer(shapes, "Cont"):
        found.setdefault((cut.x0 + cut.x1) // 2, []).append(cut)
    return found


def least_width(rules):
    return max(rules.Act_a, rules.Cnt_a + 2 * rules.Cnt_c)


# ----------------------------------------------------------------------
# Drawn devices
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_box_is_w_by_l(rules, kind):
    device = primitives.mos(rules, kind, 0, 0, 740, rules.Gat_a)
    (poly,) = on_layer(device.shapes, "GatPoly")
    (active,) = on_layer(device.shapes, "Activ")

    width = min(poly.x1, active.x1) - max(poly.x0, active.x0)
    height = min(poly.y1, active.y1) - max(poly.y0, active.y0)
    assert (width, height) == (rules.Gat_a, 740)
    assert device.model == f"sg13_lv_{kind}"


@pytest.mark.parametrize("extra", [0, 5, 440, 820])
def test_contacts_per_column(rules, extra):
    w = least_width(rules) + extra
    device = primitives.mos(rules, "nmos", 0, 0, w, rules.Gat_a, ng=2)

    found = columns(device.shapes)
    assert len(found) == 3
    assert all(len(cuts) == primitives.contact_count(rules, w) for cuts in found.values())


@pytest.mark.parametrize("extra", [0, 5, 440, 815])
@pytest.mark.parametrize("end", [None, "top", "bottom"])
@pytest.mark.parametrize("ng", [1, 2])
def test_every_coordinate_on_grid(rules, extra, end, ng):
    w = least_width(rules) + extra
    device = primitives.mos(rules, "pmos", 15, 2060, w, rules.Gat_a + 5, ng=ng, end=end)

    for shape in device.shapes:
        assert all(value % rules.grid == 0 for value in
                   (shape.x0, shape.y0, shape.x1, shape.y1)), shape


@pytest.mark.parametrize("end", ["top", "bottom"])
def test_end_packs_cuts(rules, end):
    y, w = 2060, 1120
    device = primitives.mos(rules, "pmos", 0, y, w, rules.Gat_a, count=2, end=end)

    for cuts in columns(device.shapes).values():
        assert len(cuts) == 2
        if end == "top":
            assert max(cut.y1 for cut in cuts) == y + w - rules.Cnt_c
        else:
            assert min(cut.y0 for cut in cuts) == y + rules.Cnt_c


def test_cut_to_gate_spacing(rules):
    device = primitives.mos(rules, "nmos", 0, 0, 740, rules.Gat_a, ng=2)
    gates = on_layer(device.shapes, "GatPoly")

    for cut in on_layer(device.shapes, "Cont"):
        gap = min(max(gate.x0 - cut.x1, cut.x0 - gate.x1) for gate in gates)
        assert gap == rules.Cnt_f


def test_two_fingers(rules):
    device = primitives.mos(rules, "nmos", 0, 0, 740, rules.Gat_a, ng=2)

    assert len(on_layer(device.shapes, "GatPoly")) == len(device.gates) == 2
    assert len(device.diffusions) == 3


# ----------------------------------------------------------------------
# Device limits
# ----------------------------------------------------------------------

def test_least_contacted_width(rules):
    w = least_width(rules)
    message = rf"least width {w / 1000:.3f} um .*Cnt\.a \+ 2 x Cnt\.c"

    assert rules.least_contacted_width == w
    assert primitives.mos(rules, "nmos", 0, 0, w, rules.Gat_a).active.height == w
    with pytest.raises(PrimitiveError, match=message):
        primitives.mos(rules, "nmos", 0, 0, w - rules.grid, rules.Gat_a)


def test_least_uncontacted_width(rules):
    plain = [False, False]
    message = rf"least width {rules.Act_a / 1000:.3f} um \(Act\.a"

    assert primitives.mos(rules, "nmos", 0, 0, rules.Act_a, rules.Gat_a,
                          contacts=plain).active.height == rules.Act_a
    with pytest.raises(PrimitiveError, match=message):
        primitives.mos(rules, "nmos", 0, 0, rules.Act_a - rules.grid, rules.Gat_a,
                       contacts=plain)


def test_least_length(rules):
    device = primitives.mos(rules, "nmos", 0, 0, 740, rules.Gat_a)

    assert device.gates[0]["poly"].width == rules.Gat_a
    with pytest.raises(PrimitiveError, match=r"below Gat\.a"):
        primitives.mos(rules, "nmos", 0, 0, 740, rules.Gat_a - rules.grid)


@pytest.mark.parametrize("place", [{"x": 1}, {"y": 2}, {"w": 741}, {"l": 133}])
def test_off_grid_refused(rules, place):
    values = {"x": 0, "y": 0, "w": 740, "l": rules.Gat_a, **place}

    with pytest.raises(PrimitiveError, match="off the .* grid"):
        primitives.mos(rules, "nmos", **values)


def test_bad_kind_and_fingers(rules):
    with pytest.raises(PrimitiveError, match="kind must be nmos or pmos, not nfet"):
        primitives.mos(rules, "nfet", 0, 0, 740, rules.Gat_a)
    with pytest.raises(PrimitiveError, match="ng must be at least 1"):
        primitives.mos(rules, "nmos", 0, 0, 740, rules.Gat_a, ng=0)


def test_contact_count_limit(rules):
    span = rules.Cnt_a + 2 * rules.Cnt_c

    assert primitives.contact_count(rules, span) == 1
    assert primitives.contact_count(rules, span - rules.grid) == 0
    with pytest.raises(PrimitiveError, match="holds no contact"):
        primitives.contact_column(rules, 0, 0, span - rules.grid)


# ----------------------------------------------------------------------
# Via and ties
# ----------------------------------------------------------------------

def test_via1_landing(rules, template):
    size = tuple(round(value * 1000) for value in template["via1"]["metal1"])

    (along_x,) = on_layer(primitives.via1(rules, 0, 0), "Metal1")
    (along_y,) = on_layer(primitives.via1(rules, 0, 0, metal1_along="y"), "Metal1")
    assert (along_x.width, along_x.height) == size
    assert (along_y.height, along_y.width) == size


def test_tie_contact_per_x(rules):
    centres = [240, 720, 1200, 1680]
    shapes = primitives.tie(rules, "ptap1", 0, 1920, -150, 150, centres)

    assert sorted(columns(shapes)) == centres
    assert all((cut.y0 + cut.y1) // 2 == 0 for cut in on_layer(shapes, "Cont"))


def test_tie_contact_at_strip_end(rules):
    last = 960 - rules.Cnt_c - rules.Cnt_a // 2

    assert len(on_layer(primitives.tie(rules, "ntap1", 0, 960, 3630, 3930, [last]), "Cont")) == 1
    with pytest.raises(PrimitiveError, match="outside the strip"):
        primitives.tie(rules, "ntap1", 0, 960, 3630, 3930, [last + rules.grid])


def test_tie_cut_on_grid(rules):
    shapes = primitives.tie(rules, "ptap1", 0, 480, 0, 305, [240])

    for shape in shapes:
        assert all(value % rules.grid == 0 for value in
                   (shape.x0, shape.y0, shape.x1, shape.y1)), shape
