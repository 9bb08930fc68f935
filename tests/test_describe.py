# ----------------------------------------------------------------------
# test_describe.py    Cell descriptions, their functions and schematics
# ----------------------------------------------------------------------

import itertools
import os
import re

import pytest

from glean import describe
from glean.describe import DescriptionError, ExpressionError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# each described cell and the folder that holds its description and schematic
FOLDERS = {"glean_fill_1":  "cells",
           "glean_decap_4": "cells",
           "glean_tiehl":   "cells",
           "glean_xor2_1":  "cells",
           "glean_fa_1":    "cells",
           "gdi_xor2":      "tests/cases",
           "xor4t_out":     "tests/cases",
           "fa_design2":    "tests/cases"}

LETTERS = {"I": "input", "O": "output", "B": "inout"}

# truth tables written out: (A, B) to X, and (A, B, CI) to (S, CO)
XOR2 = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
ADDER = {(0, 0, 0): (0, 0), (0, 0, 1): (1, 0), (0, 1, 0): (1, 0), (0, 1, 1): (0, 1),
         (1, 0, 0): (1, 0), (1, 0, 1): (0, 1), (1, 1, 0): (0, 1), (1, 1, 1): (1, 1)}


def cell_path(name, extension):
    return os.path.join(ROOT, FOLDERS[name], f"{name}.{extension}")


# ----------------------------------------------------------------------
# Descriptions of the cells and test cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", FOLDERS)
def test_description_loads(name):
    description = describe.load(cell_path(name, "toml"))

    assert description.name == name
    assert description.summary


@pytest.mark.parametrize("name", ["glean_xor2_1", "gdi_xor2", "xor4t_out"])
def test_xor2_truth_table(name):
    function = describe.load(cell_path(name, "toml")).functions["X"]

    for (a, b), x in XOR2.items():
        assert describe.evaluate(function, {"A": a, "B": b}) == x, f"A={a} B={b}"


@pytest.mark.parametrize("name", ["glean_fa_1", "fa_design2"])
def test_adder_truth_table(name):
    functions = describe.load(cell_path(name, "toml")).functions

    for (a, b, ci), (s, co) in ADDER.items():
        values = {"A": a, "B": b, "CI": ci}
        assert describe.evaluate(functions["S"], values) == s, f"S at {values}"
        assert describe.evaluate(functions["CO"], values) == co, f"CO at {values}"


def test_tie_levels():
    functions = describe.load(cell_path("glean_tiehl", "toml")).functions

    assert (describe.evaluate(functions["H"], {}), describe.evaluate(functions["L"], {})) == (1, 0)


@pytest.mark.parametrize("name", ["glean_fill_1", "glean_decap_4"])
def test_supply_only_cells_have_no_function(name):
    description = describe.load(cell_path(name, "toml"))

    assert description.functions == {}
    assert {port.use for port in description.ports} == {"power", "ground"}


# ----------------------------------------------------------------------
# Descriptions against their schematics
# ----------------------------------------------------------------------

def schematic(name):
    """The .subckt ports, the *.PININFO directions and the source and drain nets."""
    with open(cell_path(name, "spice"), encoding="utf-8") as handle:
        text = handle.read()
    headers = re.findall(r"^\.subckt[ \t]+\S+(.*)$", text, re.M | re.I)
    pin_lines = re.findall(r"^\*\.PININFO(.*)$", text, re.M)
    assert len(headers) == 1 and len(pin_lines) == 1, f"{name}: one .subckt and one *.PININFO"
    directions = {}
    for item in pin_lines[0].split():
        pin, letter = item.split(":")
        directions[pin] = LETTERS[letter]

    # device lines are X name, drain, gate, source, bulk and model
    channel_ends = set()
    for fields in (line.split() for line in text.splitlines()):
        if fields and fields[0][0] in "Xx":
            channel_ends |= {fields[1], fields[3]}
    return headers[0].split(), directions, channel_ends


@pytest.mark.parametrize("name", FOLDERS)
def test_description_matches_schematic(name):
    ports, directions, _ = schematic(name)
    description = describe.load(cell_path(name, "toml"))

    assert set(ports) == set(directions) == {port.name for port in description.ports}
    assert description.directions() == directions


@pytest.mark.parametrize("name", FOLDERS)
def test_ports_in_schematic_order(name):
    ports, _, _ = schematic(name)

    assert [port.name for port in describe.load(cell_path(name, "toml")).ports] == ports


@pytest.mark.parametrize("name", FOLDERS)
def test_diffusion_inputs_are_schematic_channel_ends(name):
    _, _, channel_ends = schematic(name)
    description = describe.load(cell_path(name, "toml"))

    assert set(description.diffusion_inputs) == set(description.names("input")) & channel_ends


# ----------------------------------------------------------------------
# Liberty expressions
# ----------------------------------------------------------------------

# Liberty's order: inversion, then XOR, then AND, then OR
@pytest.mark.parametrize("text, truth", [
    ("!A",            lambda a, b, c: 1 - a),
    ("A'",            lambda a, b, c: 1 - a),
    ("(A | B)'",      lambda a, b, c: 1 - (a | b)),
    ("!!A",           lambda a, b, c: a),
    ("A * B",         lambda a, b, c: a & b),
    ("A + B",         lambda a, b, c: a | b),
    ("A | B & C",     lambda a, b, c: a | (b & c)),
    ("A & B | C",     lambda a, b, c: (a & b) | c),
    ("A & B ^ C",     lambda a, b, c: a & (b ^ c)),
    ("A ^ B & C",     lambda a, b, c: (a ^ b) & c),
    ("!A & B",        lambda a, b, c: (1 - a) & b),
    ("A ^ B ^ C",     lambda a, b, c: a ^ b ^ c),
    ("(A + B) * C",   lambda a, b, c: (a | b) & c),
    ("A & 1",         lambda a, b, c: a),
    ("A | 0",         lambda a, b, c: a),
    ("0",             lambda a, b, c: 0),
])
def test_expression_values(text, truth):
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert describe.evaluate(text, {"A": a, "B": b, "C": c}) == truth(a, b, c), \
            f"{text} at A={a} B={b} C={c}"


@pytest.mark.parametrize("text, why", [
    ("",        "because it is empty"),
    ("   ",     "because it is empty"),
    ("A ^",     "a pin, 0, 1, '!' or '(' is wanted at the end"),
    ("& A",     "a pin, 0, 1, '!' or '(' is wanted at '&' at column 1"),
    ("(A & B",  "')' is wanted at the end"),
    ("A & B)",  "an operator is wanted before ')' at column 6"),
    ("A B",     "an operator is wanted before 'B' at column 3"),
    ("A % B",   "'%' at column 3 is no pin name, constant or Liberty operator"),
    ("A & 2",   "'2' at column 5 is no pin name, constant or Liberty operator"),
])
def test_garbled_expression(text, why):
    with pytest.raises(ExpressionError) as caught:
        describe.parse(text)
    assert str(caught.value) == f"'{text}' does not parse, {why}"


@pytest.mark.parametrize("values, message", [
    ({"A": 1},           "no value given for B"),
    ({"A": 1, "B": 2},   "B = 2, not 0 or 1"),
    ({"A": 1, "B": "1"}, "B = '1', not 0 or 1"),
])
def test_evaluate_refuses_missing_or_garbled_values(values, message):
    with pytest.raises(ExpressionError) as caught:
        describe.evaluate("A ^ B", values)
    assert str(caught.value) == message


def test_evaluate_takes_booleans():
    assert describe.evaluate("A & !B", {"A": True, "B": False}) == 1


# ----------------------------------------------------------------------
# Faulty descriptions
# ----------------------------------------------------------------------

PORTS = """\
ports = [
    { name = "A",   direction = "input",  use = "signal" },
    { name = "B",   direction = "input",  use = "signal" },
    { name = "X",   direction = "output", use = "signal" },
    { name = "VDD", direction = "inout",  use = "power"  },
    { name = "VSS", direction = "inout",  use = "ground" },
]
"""

GOOD = f"""\
name             = "glean_xor2_1"
description      = "Two-input XOR."
diffusion_inputs = ["A", "B"]
{PORTS}
[function]
X = "A ^ B"
"""

# each fault: the text replaced in GOOD, its replacement, and the error after the path
FAULTS = {
    "unknown_key":        ('name             =', 'drive = 1\nname =',
                           "the description has unknown key drive"),
    "missing_key":        ('diffusion_inputs = ["A", "B"]\n', '',
                           "the description lacks key diffusion_inputs"),
    "name_not_a_name":    ('"glean_xor2_1"', '"glean xor2"',
                           "name 'glean xor2' is not a name"),
    "empty_description":  ('"Two-input XOR."', '""',
                           "description must be a non-empty string"),
    "ports_empty":        (PORTS, 'ports = []\n',
                           "ports must be a non-empty list of tables"),
    "port_not_a_table":   ('{ name = "A",   direction = "input",  use = "signal" }', '"A"',
                           "port 1 must be a table"),
    "unknown_port_key":   ('use = "signal" },\n    { name = "B"',
                           'use = "signal", pull = "up" },\n    { name = "B"',
                           "port 1 has unknown key pull"),
    "missing_port_key":   ('direction = "inout",  use = "power"  }', 'direction = "inout" }',
                           "port 4 lacks key use"),
    "port_twice":         ('{ name = "B",  ', '{ name = "A",  ',
                           "port A is listed twice"),
    "bad_direction":      ('"output", use', '"out", use',
                           "port X has direction 'out', not one of input, output, inout"),
    "bad_use":            ('use = "power"', 'use = "supply"',
                           "port VDD has use 'supply', not one of signal, power, ground"),
    "function_not_table": ('[function]\nX = "A ^ B"', 'function = "A ^ B"',
                           "function must be a table"),
    "function_of_input":  ('X = "A ^ B"', 'X = "A ^ B"\nA = "B"',
                           "function for A, which is not an output"),
    "function_of_stray":  ('X = "A ^ B"', 'X = "A ^ B"\nY = "A"',
                           "function for Y, which is not an output"),
    "function_unparsed":  ('"A ^ B"', '"A ^"',
                           "the function of X, 'A ^' does not parse, "
                           "a pin, 0, 1, '!' or '(' is wanted at the end"),
    "function_not_text":  ('"A ^ B"', '1',
                           "the function of X, 1 is not a string"),
    "function_of_output": ('"A ^ B"', '"A ^ X"',
                           "the function of X names X, which is not an input"),
    "function_of_stray_pin": ('"A ^ B"', '"A ^ C"',
                              "the function of X names C, which is not an input"),
    "output_bare":        ('X = "A ^ B"\n', '',
                           "output X has no function"),
    "diffusion_output":   ('["A", "B"]', '["A", "X"]',
                           "diffusion input 'X' is not an input"),
    "diffusion_stray":    ('["A", "B"]', '["A", "C"]',
                           "diffusion input 'C' is not an input"),
    "diffusion_twice":    ('["A", "B"]', '["A", "A"]',
                           "diffusion_inputs lists an input twice"),
    "diffusion_not_list": ('["A", "B"]', '"A"',
                           "diffusion_inputs must be a list of input names"),
}


def test_good_description_loads(tmp_path):
    path = tmp_path / "good.toml"
    path.write_text(GOOD)

    assert describe.load(str(path)).functions == {"X": "A ^ B"}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_names_the_file(tmp_path, fault):
    old, new, message = FAULTS[fault]
    assert GOOD.count(old) == 1, f"{fault}: the replaced text must occur once"
    path = tmp_path / f"{fault}.toml"
    path.write_text(GOOD.replace(old, new))

    with pytest.raises(DescriptionError) as caught:
        describe.load(str(path))
    assert str(caught.value) == f"{path}: {message}"


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"

    with pytest.raises(DescriptionError) as caught:
        describe.load(str(path))
    assert str(caught.value) == f"{path}: cannot read the description (No such file or directory)"


@pytest.mark.parametrize("content", [b"name = \"glean_xor2_1\n", b"description = \"\xb5m\"\n"],
                         ids=["unterminated", "not_utf8"])
def test_not_toml(tmp_path, content):
    path = tmp_path / "garbled.toml"
    path.write_bytes(content)

    with pytest.raises(DescriptionError) as caught:
        describe.load(str(path))
    assert str(caught.value).startswith(f"{path}: not a TOML description (")


# ----------------------------------------------------------------------
# Descriptions beside their generators
# ----------------------------------------------------------------------

@pytest.mark.parametrize("generator, signals", [
    ("cells/glean_fa_1.py",      ["A", "B", "CI", "S", "CO"]),
    ("cells/glean_fill_1.py",    []),
    ("tests/cases/gdi_xor2.py",  ["A", "B", "X"]),
])
def test_description_beside_a_generator_gives_its_signal_pins(generator, signals):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    assert describe.beside(os.path.join(root, generator)).signals() == signals


def test_generator_with_no_description_beside_it_fails(tmp_path):
    with pytest.raises(describe.DescriptionError, match="glean_probe.toml: cannot read"):
        describe.beside(str(tmp_path / "glean_probe.py"))
