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

def test_density_at_the_carry_mux_by_hand(table):
    # The CON contact between the CIN and CI gates of the mux lies at
    # 0.33 + 0.34 + 0.13 + 0.89 + 0.13 + 0.19 = 2.01 um. CI has gates on both
    # sides of it, NAND and NOR have contacts on both sides, CON runs on to the
    # CO inverter's gate, and CIN ends at the mux's CIN gate to its left. The
    # four middle tracks are free, and CON's own contacts block 0.84 and
    # 2.94 um, one of which CON may take.
    crossing, capacity = table[2010]
    assert crossing == ["CI", "CON", "NAND", "NOR"]
    assert capacity == 5


def test_report_names_the_outcome(fa):
    report = fa[0].density_report(fa[1])
    assert "2.010  4 / 5  CI CON NAND NOR" in report
    assert report.endswith("every column fits the free Metal1 tracks")


def test_report_marks_a_column_over_capacity(fa, monkeypatch):
    def crowded():
        return [(1000, ["A", "B", "C"], 2), (2000, ["A"], 4)]
    monkeypatch.setattr(fa[1], "density", crowded)
    report = fa[0].density_report(fa[1])
    assert "1.000  3 / 2  over  A B C" in report
    assert "1 trunks over the free Metal1 tracks" in report


def test_every_column_fits_the_free_tracks(table):
    over = {x: crossing for x, (crossing, capacity) in table.items() if len(crossing) > capacity}
    assert not over
