# ----------------------------------------------------------------------
# test_fa_density.py    glean_fa_1 placement and channel density
# ----------------------------------------------------------------------

import pathlib
import re

import pytest

from glean import describe, subgates
from glean.generate import load
from glean.place import RowCell
from setups import without_spacers

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def fa(template):
    """The generator of glean_fa_1 and its cell placed, not routed."""
    module = load(str(ROOT / "cells" / "glean_fa_1.py"))
    slots = subgates.slots("glean_fa_1", module.ORDER, template, module.START, module.CORE,
                           module.OUT)
    pins = describe.beside(str(ROOT / "cells" / "glean_fa_1.py")).signals()
    return module, RowCell("glean_fa_1", module.SITES, slots, module.START, pins, template,
                           module.SETTINGS)


@pytest.fixture(scope="module")
def table(fa):
    return {x: (crossing, capacity) for x, crossing, capacity in fa[1].density()}


# ----------------------------------------------------------------------
# Placement against the schematic
# ----------------------------------------------------------------------

def test_placement_holds_every_schematic_device(fa):
    schematic = (ROOT / "cells" / "glean_fa_1.spice").read_text()
    devices = re.findall(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_\w+)", schematic, re.M)
    placed = fa[1].placement.devices
    assert len(placed) == len(devices) == 28
    assert sum(d["row"] == "p" for d in placed) == devices.count("sg13_lv_pmos")


def test_placement_fits_the_outline(fa):
    cell = fa[1]
    assert cell.placement.right <= cell.width


# ----------------------------------------------------------------------
# Density
# ----------------------------------------------------------------------

def test_density_at_the_f1_gate_by_hand(table):
    # F1's A gate lies at 0.33 + 0.34 + 0.13 + 0.38 + 0.13 + 0.89 + 0.13 + 1.08
    # + 0.13 + 0.38 + 0.065 = 3.985 um. A has gates on both sides of it, B and BN
    # reach the F2 device and the BN contact beyond it, H runs on to the S_N core,
    # and NOR runs from its contact just left of it to the carry mux. The contacts
    # beside the gate block 0.84 and 2.94 um, leaving the four middle tracks.
    crossing, capacity = table[3985]
    assert crossing == ["A", "B", "BN", "H", "NOR"]
    assert capacity == 4


def test_order_is_the_best_of_the_search_report_with_spacers(fa):
    report = (ROOT / "reports" / "probe_fa_order_glean_fa_1.md").read_text()
    best = re.search(r"The best order is (.*?) \(seed", report).group(1)

    # the spacers that rule T7 added stand between the report's sub-gates
    assert without_spacers("glean_fa_1", fa[0].ORDER) == without_spacers("glean_fa_1", best)
    assert fa[0].ORDER.count("spacer") == 2


def test_report_names_the_outcome(fa):
    report = "\n".join(fa[1].density_report(fa[1].density()))
    assert "3.985  5 / 4  over  A B BN H NOR" in report
    assert report.endswith("1 trunks over the free Metal1 tracks at the densest column, "
                           "which the router relieves with up to 6 Metal2 cuts")


@pytest.mark.parametrize("crowded", [
    [(1000, ["A", "B", "C"], 2), (2000, ["A", "B", "C", "D"], 2), (3000, ["A"], 4)],
    [(3000, ["A"], 4), (2000, ["A", "B", "C", "D"], 2), (1000, ["A", "B", "C"], 2)],
], ids=["worst_second", "worst_first"])
def test_report_marks_each_column_over_capacity_and_the_worst(fa, crowded):
    report = "\n".join(fa[1].density_report(crowded))
    assert "1.000  3 / 2  over  A B C" in report
    assert "2.000  4 / 2  over  A B C D" in report
    assert "3.000  1 / 4  A" in report
    assert "2 trunks over the free Metal1 tracks" in report


def test_report_of_a_channel_at_capacity(fa):
    report = fa[1].density_report([(1000, ["A", "B"], 2), (2000, ["A"], 4)])
    assert report[-1] == "glean_fa_1: every column fits the free Metal1 tracks"


def test_only_the_f1_gate_is_over_and_a_cut_spans_it(fa, table):
    over = {x: crossing for x, (crossing, capacity) in table.items() if len(crossing) > capacity}
    assert list(over) == [3985]
    router, terminals, _ = fa[1].layout()
    route = router.route(terminals)
    cuts = [(min(x0, x1), max(x0, x1)) for _, x0, x1, _ in route.jumpers + route.pieces]
    assert any(x0 < 3985 < x1 for x0, x1 in cuts)
