# ----------------------------------------------------------------------
# test_kitlib.py    Kit cell figures read from Liberty, and files that give none
# ----------------------------------------------------------------------

import re

import pytest

from glean import kitlib
from glean.kitlib import KitLibError

# sg13g2_inv_1 figures as the probes typed them from the kit's typical Liberty
TABLE_SLEWS     = (18.6e-12, 96.6e-12)
TABLE_LIGHT     = (1e-15, 23.4e-15)
RISE_DELAY      = ((20.5647e-12, 84.8969e-12), (39.8334e-12, 127.379e-12))
RISE_TRANSITION = ((12.6307e-12, 100.854e-12), (29.4124e-12, 110.169e-12))
TABLE_HEAVY     = (0.18e-12, 0.30e-12)
RISE_HEAVY      = (0.518173e-9, 0.849492e-9)
FALL_HEAVY      = (0.417664e-9, 0.682390e-9)
INV_PIN         = 2.87e-15

# a small library in ps and fF; the tables hold one slew row of two loads
TABLE = """\
        {name} (delay_1x2) {{
          index_1 ("10");
          index_2 ("1, 20");
          values ("{values}");
        }}
"""
TABLES = {"cell_rise": "20, 80", "cell_fall": "15, 60",
          "rise_transition": "12, 100", "fall_transition": "10, 75"}


def small_liberty(time_unit="1ps", load_unit="(1,ff)", skip=None, values="20, 80"):
    tables = "".join(TABLE.format(name=name, values=values if name == "cell_rise" else text)
                     for name, text in TABLES.items() if name != skip)
    return f"""\
library (small) {{
  time_unit : "{time_unit}";
  capacitive_load_unit {load_unit};
  cell (inv) {{
    pin (Y) {{
      direction : "output";
      timing () {{
        related_pin : "A";
{tables}      }}
    }}
    pin (A) {{
      direction : "input";
      capacitance : 2.5;
    }}
  }}
}}
"""


@pytest.fixture
def liberty(tmp_path):
    def write(text):
        path = tmp_path / "small.lib"
        path.write_text(text)
        return str(path)
    return write


@pytest.fixture(scope="module")
def inverter(pdk_root):
    path = kitlib.typical_liberty(f"{pdk_root}/ihp-sg13g2")
    return kitlib.read_cell(path, "sg13g2_inv_1", arcs=[("A", "Y")], pins=["A"])

# ----------------------------------------------------------------------
# The kit's typical Liberty
# ----------------------------------------------------------------------

def test_inverter_figures_as_typed(inverter):
    arc = inverter.arcs["A", "Y"]

    assert arc.slews[:2] == TABLE_SLEWS
    assert arc.loads[:2] == TABLE_LIGHT
    assert tuple(row[:2] for row in arc.cell_rise[:2]) == RISE_DELAY
    assert tuple(row[:2] for row in arc.rise_transition[:2]) == RISE_TRANSITION
    assert arc.loads[-2:] == TABLE_HEAVY
    assert arc.cell_rise[0][-2:] == RISE_HEAVY
    assert arc.cell_fall[0][-2:] == FALL_HEAVY


def test_inverter_pin_capacitance(inverter):
    # capacitance : 0.00286745 pF, which was typed rounded to three figures
    assert inverter.capacitance == {"A": 2.86745e-15}
    assert inverter.capacitance["A"] == pytest.approx(INV_PIN, abs=0.005e-15)


def test_inverter_grid(inverter):
    arc = inverter.arcs["A", "Y"]

    assert len(arc.slews) == len(arc.loads) == 7
    assert arc.slews[-1] == 2.5074e-9
    for table in kitlib.TABLES:
        rows = getattr(arc, table)
        assert len(rows) == 7 and all(len(row) == 7 for row in rows)

# ----------------------------------------------------------------------
# Units from the header
# ----------------------------------------------------------------------

@pytest.mark.parametrize("time_unit, load_unit, second, farad", [
    ("1ps", "(1,ff)", 1e-12, 1e-15),
    ("1ns", "(1,pf)", 1e-9, 1e-12),
    ("100ps", "(10,ff)", 1e-10, 1e-14),
])
def test_units_from_header(liberty, time_unit, load_unit, second, farad):
    path = liberty(small_liberty(time_unit, load_unit))

    cell = kitlib.read_cell(path, "inv", arcs=[("A", "Y")], pins=["A"])
    arc = cell.arcs["A", "Y"]

    assert cell.capacitance["A"] == pytest.approx(2.5 * farad)
    assert arc.slews == pytest.approx((10 * second,))
    assert arc.loads == pytest.approx((1 * farad, 20 * farad))
    assert arc.cell_rise == (pytest.approx((20 * second, 80 * second)),)
    assert arc.fall_transition == (pytest.approx((10 * second, 75 * second)),)

# ----------------------------------------------------------------------
# Files that give no figure
# ----------------------------------------------------------------------

def test_missing_file(tmp_path):
    path = str(tmp_path / "absent.lib")

    with pytest.raises(KitLibError, match=f"^{re.escape(path)}: no such Liberty file"):
        kitlib.read_cell(path, "sg13g2_inv_1")


def test_missing_kit_cell(pdk_root):
    path = kitlib.typical_liberty(f"{pdk_root}/ihp-sg13g2")

    with pytest.raises(KitLibError,
                       match=f"^{re.escape(path)}: the library has no cell sg13g2_inv_9$"):
        kitlib.read_cell(path, "sg13g2_inv_9")


@pytest.mark.parametrize("arcs, pins, found", [
    ([], ["B"], "cell inv has no pin B"),
    ([("A", "Z")], [], "cell inv has no pin Z"),
    ([("B", "Y")], [], "cell inv has no pin B"),
    ([("Y", "A")], [], "cell inv arc Y to A has 0 timing groups"),
    ([], ["Y"], "cell inv pin Y gives no capacitance"),
])
def test_missing_pin(liberty, arcs, pins, found):
    path = liberty(small_liberty())

    with pytest.raises(KitLibError, match=f"^{re.escape(path)}: {found}"):
        kitlib.read_cell(path, "inv", arcs=arcs, pins=pins)


@pytest.mark.parametrize("table", kitlib.TABLES)
def test_missing_table(liberty, table):
    path = liberty(small_liberty(skip=table))

    with pytest.raises(KitLibError,
                       match=f"^{re.escape(path)}: cell inv arc A to Y has no {table}$"):
        kitlib.read_cell(path, "inv", arcs=[("A", "Y")])


@pytest.mark.parametrize("text, found", [
    ("", "not a readable Liberty file"),
    ("not a liberty file", "not a readable Liberty file"),
    (small_liberty()[:300], "not a readable Liberty file"),
    ("cell (inv) { area : 1; }", "the top group is cell"),
    (small_liberty(time_unit="1 fortnight"), "unreadable time_unit"),
    (small_liberty(load_unit="(1,pounds)"), "unreadable capacitive_load_unit"),
    (small_liberty(values="20, nan"), "cell_rise holds an unreadable number"),
    (small_liberty(values="20, 8.0.1"), "cell_rise holds an unreadable number"),
    (small_liberty(values="20"), "cell_rise values are not 1 rows of 2"),
])
def test_garbled_file(liberty, text, found):
    path = liberty(text)

    with pytest.raises(KitLibError, match=f"^{re.escape(path)}: .*{found}"):
        kitlib.read_cell(path, "inv", arcs=[("A", "Y")])
