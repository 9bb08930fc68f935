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
    # The CON contact between the CI and CIN gates of the mux lies at
    # 0.33 + 0.34 + 0.89 + 4 x 0.13 + 2 x 0.38 + 0.19 = 3.03 um. A, B and
    # CI have gates on both sides of it, NAND and NOR have contacts on both
    # sides, and CON ends there. The four middle tracks are free, and CON's own
    # contacts block 0.84 and 2.94 um, one of which CON may take.
    crossing, capacity = table[3030]
    assert crossing == ["A", "B", "CI", "CON", "NAND", "NOR"]
    assert capacity == 5


def test_report_marks_columns_over_capacity(fa):
    report = fa[0].density_report(fa[1])
    assert "3.030  6 / 5  over" in report
    assert "2 trunks over the free Metal1 tracks" in report


@pytest.mark.xfail(strict=True, reason="the densest columns need 6 trunks against 4 free "
                                       "Metal1 tracks, and the router has no Metal2 trunks yet")
def test_every_column_fits_the_free_tracks(table):
    over = {x: crossing for x, (crossing, capacity) in table.items() if len(crossing) > capacity}
    assert not over
