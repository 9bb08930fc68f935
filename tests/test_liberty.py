# ----------------------------------------------------------------------
# test_liberty.py    Liberty text of characterised cells, read back
# ----------------------------------------------------------------------

import pytest
from liberty.parser import parse_liberty

from glean import liberty
from glean.characterise import Corner

SLEWS = (20e-12, 100e-12)
LOADS = (1e-15, 50e-15)
THRESHOLDS = {"input_threshold_pct_rise": 50, "slew_lower_threshold_pct_rise": 20}
HEADER = liberty.Header(Corner("typ_1p20V_25C", "tt", 1.2, 25), THRESHOLDS, SLEWS, LOADS,
                        "TIMING_DELAY_2x2", "POWER_2x2", "glean/characterise.py",
                        ["build/extracted/inv.spice"])

# every entry differs, so a swapped table, row or unit shows
RISE      = [[11e-12, 12e-12], [13e-12, 14e-12]]
FALL      = [[21e-12, 22e-12], [23e-12, 24e-12]]
RISE_SLEW = [[31e-12, 32e-12], [33e-12, 34e-12]]
FALL_SLEW = [[41e-12, 42e-12], [43e-12, 44e-12]]
RISE_ENERGY = [[1.5e-15, 1.6e-15], [1.7e-15, 1.8e-15]]
FALL_ENERGY = [[-0.1e-15, 2.6e-15], [2.7e-15, 2.8e-15]]


def model(name="inv"):
    timing = [liberty.TimingArc("A", "negative_unate", (), RISE, RISE_SLEW, FALL, FALL_SLEW),
              liberty.TimingArc("A", "positive_unate", (("B", 0), ("C", 1)),
                                FALL, FALL_SLEW, RISE, RISE_SLEW)]
    power = [liberty.PowerArc("A", (), RISE_ENERGY, FALL_ENERGY)]
    output = liberty.OutputPin("Y", "!A", 50e-15, 1e-15, timing, power)
    pin = liberty.InputPin("A", 3e-15, 5e-15, 100e-12, True)
    leakage = [((("A", 0),), 40e-12), ((("A", 1),), 80e-12)]
    return liberty.CellModel(name, 5.4432, leakage, [pin], [output], None)


def read_back():
    library = parse_liberty(liberty.library_text(HEADER, [model()]))
    return library, library.get_groups("cell", "inv")[0]


def values(group, name):
    return [list(row) for row in group.get_groups(name)[0].get_array("values")]


def test_units_and_tables_read_back():
    library, cell = read_back()
    assert library["time_unit"] == "1ns" and library["nom_voltage"] == 1.2
    assert cell["area"] == 5.4432
    assert cell["cell_leakage_power"] == pytest.approx(60)
    output = cell.get_groups("pin", "Y")[0]
    assert output["max_capacitance"] == 0.05
    timing = output.get_groups("timing")[0]
    assert timing["timing_sense"] == "negative_unate" and not timing.get_attributes("when")
    assert values(timing, "cell_rise") == [[0.011, 0.012], [0.013, 0.014]]
    assert values(timing, "cell_fall") == [[0.021, 0.022], [0.023, 0.024]]
    assert values(timing, "rise_transition") == [[0.031, 0.032], [0.033, 0.034]]
    assert values(timing, "fall_transition") == [[0.041, 0.042], [0.043, 0.044]]
    power = output.get_groups("internal_power")[0]
    assert values(power, "rise_power") == [[0.0015, 0.0016], [0.0017, 0.0018]]
    assert values(power, "fall_power") == [[-0.0001, 0.0026], [0.0027, 0.0028]]


def test_input_pin_capacitance_and_diffusion_note():
    _, cell = read_back()
    pin = cell.get_groups("pin", "A")[0]
    assert pin["rise_capacitance"] == 0.003 and pin["fall_capacitance"] == 0.005
    assert pin["capacitance"] == 0.004
    assert pin[liberty.DIFFUSION] == "true"


def test_leakage_states_carry_their_condition():
    _, cell = read_back()
    states = [(str(group["when"]).strip('"'), group["value"])
              for group in cell.get_groups("leakage_power")]
    assert states == [("!A", 40), ("A", 80)]


@pytest.mark.parametrize("text, written", [
    ("A ^ B ^ CI", "((A^B)^CI)"),
    ("(A & B) | (CI & (A ^ B))", "((A&B)|(CI&(A^B)))"),
    ("!(A & B)", "!(A&B)"),
    ("A'", "!A"),
    ("1", "1"),
])
def test_functions_are_written_with_every_group_in_parentheses(text, written):
    assert liberty.function_text(text) == written


def test_conditions_and_numbers():
    side = (("A", 0), ("CI", 1))
    assert liberty.when_text(side) == "!A&CI"
    assert liberty.sdf_text(side) == "(A == 1'b0 && CI == 1'b1)"
    assert liberty.number(-0.0) == "0"
    assert liberty.number(1.234567891e-3) == "0.00123457"


def test_a_group_with_a_side_state_carries_when_and_sdf_cond():
    _, cell = read_back()
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[1]
    assert str(timing["when"]).strip('"') == "!B&C"
    assert str(timing["sdf_cond"]).strip('"') == "(B == 1'b0 && C == 1'b1)"
    assert timing["timing_sense"] == "positive_unate"
    assert values(timing, "cell_rise") == [[0.021, 0.022], [0.023, 0.024]]


def test_cells_are_written_in_order_of_name_whatever_their_order_given():
    first = liberty.library_text(HEADER, [model("inv"), model("buf")])
    assert first == liberty.library_text(HEADER, [model("buf"), model("inv")])
    assert first.index("cell (buf)") < first.index("cell (inv)")


def test_fill_and_decap_cells_are_marked_and_kept_from_synthesis():
    fill = liberty.CellModel("fill", 1.8144, [((), 0.0)], [], [], "fill")
    decap = liberty.CellModel("decap", 7.2576, [((), 1.5e-10)], [], [], "decap")
    library = parse_liberty(liberty.library_text(HEADER, [fill, decap]))
    cells = {cell.args[0]: cell for cell in library.get_groups("cell")}
    assert cells["fill"]["is_filler_cell"] and cells["fill"]["dont_use"]
    assert cells["decap"]["is_decap_cell"] and cells["decap"]["dont_touch"]
    assert cells["decap"]["cell_leakage_power"] == pytest.approx(150)
    assert not cells["decap"].get_groups("leakage_power")
