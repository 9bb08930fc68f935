# ----------------------------------------------------------------------
# test_cases.py    Test-case generators against their schematics
# ----------------------------------------------------------------------

import pathlib
import re

import pytest

from glean import generate
from setups import without_spacers

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PINS  = {"gdi_xor2": {"A", "B", "X", "VDD", "VSS"}, "xor4t_out": {"A", "B", "X", "VDD", "VSS"},
         "fa_design2": {"A", "B", "CI", "S", "CO", "VDD", "VSS"}}


def load(name):
    return generate.load(str(CASES / f"{name}.py"))


def schematic_devices(name):
    text = (CASES / f"{name}.spice").read_text()
    return re.findall(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_\w+)", text, re.M)


def channels(cell):
    """Gate regions: GatPoly crossing an Activ from its bottom to its top edge."""
    actives = [shape for shape in cell.shapes if shape.layer == "Activ"]
    polys = [shape for shape in cell.shapes if shape.layer == "GatPoly"]
    found = set()
    for poly in polys:
        for active in actives:
            if active.x0 < poly.x0 and poly.x1 < active.x1 and \
                    poly.y0 < active.y0 and active.y1 < poly.y1:
                found.add((poly.x0, active.y0, poly.x1, active.y1))
    return found


@pytest.fixture(scope="module", params=[("gdi_xor2", 4), ("xor4t_out", 6), ("fa_design2", 22)],
                ids=lambda p: p[0])
def case(request, template):
    name, devices = request.param
    return name, devices, load(name).draw(template)


# ----------------------------------------------------------------------
# Pins and devices
# ----------------------------------------------------------------------

def test_pins(case):
    name, _, cell = case
    assert cell.name == name
    assert {net for net, _, _ in cell.pins} == PINS[name]


def test_device_count_matches_schematic(case):
    name, devices, cell = case
    assert len(schematic_devices(name)) == devices
    assert len(channels(cell)) == devices


def test_fa_design2_order_is_the_best_of_its_search_report_with_spacers():
    order = load("fa_design2").ORDER
    report = (CASES.parent.parent / "reports" / "probe_fa_order_fa_design2.md").read_text()
    best = re.search(r"The best order is (.*?) \(seed", report).group(1)

    # the spacers that rule T7 added stand between the report's sub-gates
    assert without_spacers("fa_design2", order) == without_spacers("fa_design2", best)
    assert order.count("spacer") == 2
