# ----------------------------------------------------------------------
# test_fa_density.py    glean_fa_1 placement and channel density
# ----------------------------------------------------------------------

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def fa(template):
    module = load("glean_fa_1")
    return module, module.placed(template)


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
    assert cell.placement.right <= cell.cell.width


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


def test_report_names_the_outcome(fa):
    report = fa[0].density_report(fa[1])
    assert "3.985  5 / 4  over  A B BN H NOR" in report
    assert report.endswith("1 trunks over the free Metal1 tracks at the densest column, "
                           "which the router relieves with up to 6 Metal2 cuts")


def test_report_marks_a_column_over_capacity(fa, monkeypatch):
    def crowded():
        return [(1000, ["A", "B", "C"], 2), (2000, ["A"], 4)]
    monkeypatch.setattr(fa[1], "density", crowded)
    report = fa[0].density_report(fa[1])
    assert "1.000  3 / 2  over  A B C" in report
    assert "1 trunks over the free Metal1 tracks" in report


def test_only_the_f1_gate_is_over_and_a_cut_spans_it(fa, table):
    over = {x: crossing for x, (crossing, capacity) in table.items() if len(crossing) > capacity}
    assert list(over) == [3985]
    router, terminals, _ = fa[1].layout()
    route = router.route(terminals)
    cuts = [(min(x0, x1), max(x0, x1)) for _, x0, x1, _ in route.jumpers + route.pieces]
    assert any(x0 < 3985 < x1 for x0, x1 in cuts)
