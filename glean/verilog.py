# ----------------------------------------------------------------------
# verilog.py    Verilog behaviour models from the typical Liberty
# ----------------------------------------------------------------------

import argparse
import collections
import decimal
import itertools
import os
import sys

from glean import describe, kitlib
from glean.kitlib import text, unquoted

RULE       = "// " + "-" * 70
TIMESCALE  = "`timescale 1ns/10ps"
NANOSECOND = decimal.Decimal("1e-9")
OPERATORS  = {"and": "&", "or": "|", "xor": "^"}

# specify delays from the second slew and the second load of each table
DELAYS = ("cell_rise", "cell_fall")
SLEW   = 1
LOAD   = 1
ENTRY  = "cell_rise and cell_fall at the second index_1 slew and second index_2 load"

# a specify path, whose condition is None for a timing group without when
Path  = collections.namedtuple("Path", "related pin condition rise fall")
Model = collections.namedtuple("Model", "name ports functions paths")


class VerilogError(ValueError):
    """A Liberty file or description from which no true model can be written."""


# ----------------------------------------------------------------------
# Liberty file
# ----------------------------------------------------------------------

def read_library(path, names):
    """The library group of a Liberty file, parsed with only the named cells kept."""
    return kit_call(kitlib.read_library, path, names)


def kit_call(reader, *arguments):
    try:
        return reader(*arguments)
    except kitlib.KitLibError as error:
        raise VerilogError(str(error)) from None


def single(path, group, key, where):
    return kit_call(kitlib.attribute, path, group, key, where)


def check_time_unit(path, library):
    seconds, _ = kit_call(kitlib.header_units, path, library)
    if seconds != NANOSECOND:
        unit = text(single(path, library, "time_unit", "the library")).strip()
        raise VerilogError(f"{path}: time_unit is {unit}, not 1ns, which the model's "
                           "timescale and its copied delays need")


def find_cell(path, library, description):
    found = [cell for cell in library.get_groups("cell")
             if [unquoted(name) for name in cell.args] == [description.name]]
    if not found:
        raise VerilogError(f"{path}: no cell {description.name}, which "
                           f"{description.path} describes")
    if len(found) > 1:
        raise VerilogError(f"{path}: {len(found)} cells {description.name}, not one")
    return found[0]


def read_pins(path, cell, name):
    """Each pin name of a cell and its group; a group may name several pins."""
    pins = {}
    for group in cell.get_groups("pin"):
        for pin in (unquoted(argument) for argument in group.args):
            if pin in pins:
                raise VerilogError(f"{path}: cell {name} has pin {pin} twice")
            pins[pin] = group
    return pins

# ----------------------------------------------------------------------
# Boolean functions
# ----------------------------------------------------------------------

def render(tree):
    """Verilog text of an expression tree, each operation in parentheses."""
    kind = tree[0]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return f"~{render(tree[1])}"
    return f"({render(tree[1])} {OPERATORS[kind]} {render(tree[2])})"


def expression(path, where, source, inputs):
    """The tree of a Liberty expression that names only the cell's inputs."""
    try:
        tree = describe.parse(source)
    except describe.ExpressionError as error:
        raise VerilogError(f"{path}: {where} is unusable, {error}") from None
    strangers = sorted(describe.pins(tree) - set(inputs))
    if strangers:
        raise VerilogError(f"{path}: {where} names {strangers[0]}, which is not an input")
    return tree


def check_function(path, where, tree, expected, inputs):
    """Fail at the first input vector where the Liberty and the description differ."""
    wanted = describe.parse(expected)
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, levels))
        found, given = describe.value(tree, values), describe.value(wanted, values)
        if found != given:
            vector = " ".join(f"{name}={level}" for name, level in values.items())
            raise VerilogError(f"{path}: {where} gives {found} at {vector or 'no input'}, "
                               f"where the description's '{expected}' gives {given}")

# ----------------------------------------------------------------------
# Timing groups
# ----------------------------------------------------------------------

def decimal_text(path, word, where):
    """The word as written, once kitlib has read it as a finite number."""
    kit_call(kitlib.number, path, word, decimal.Decimal(1), where)
    return word


def words(path, group, key, where):
    """The comma-separated entries of each quoted list of a table attribute."""
    values = group.get_attributes(key)
    if len(values) != 1 or not isinstance(values[0], list) or not values[0]:
        raise VerilogError(f"{path}: {where} has no {key} of quoted numbers")
    return [[decimal_text(path, word.strip(), f"{where} {key}") for word in text(row).split(",")]
            for row in values[0]]


def read_entry(path, timing, table, where):
    """The entry of one delay table at the second slew and load, as the Liberty writes it."""
    groups = timing.get_groups(table)
    if len(groups) != 1:
        raise VerilogError(f"{path}: {where} has {len(groups)} {table} tables, not one")
    where = f"{where} {table}"
    slews = words(path, groups[0], "index_1", where)
    loads = words(path, groups[0], "index_2", where)
    rows  = words(path, groups[0], "values", where)
    if len(slews) != 1 or len(loads) != 1:
        raise VerilogError(f"{path}: {where} index_1 or index_2 is not one list")
    if len(slews[0]) <= SLEW or len(loads[0]) <= LOAD:
        raise VerilogError(f"{path}: {where} has {len(slews[0])} slews and {len(loads[0])} "
                           f"loads, and the model needs slew {SLEW + 1} and load {LOAD + 1}")
    if len(rows) != len(slews[0]) or any(len(row) != len(loads[0]) for row in rows):
        raise VerilogError(f"{path}: {where} values are not {len(slews[0])} rows "
                           f"of {len(loads[0])}, a full index_1 by index_2 grid")
    return rows[SLEW][LOAD]


def read_paths(path, cell, pin, group, inputs):
    """A specify path for each timing group of an output pin, in the Liberty's order."""
    paths = []
    for timing in group.get_groups("timing"):
        related = unquoted(single(path, timing, "related_pin", f"cell {cell} pin {pin} timing"))
        where = f"cell {cell} pin {pin} related pin {related}"
        if related not in inputs:
            raise VerilogError(f"{path}: {where} is not an input of the cell")

        condition = None
        if timing.get_attributes("when"):
            source = text(single(path, timing, "when", where))
            where = f"{where} when '{source}'"
            condition = render(expression(path, where, source, inputs))
        if any((known.related, known.condition) == (related, condition) for known in paths):
            raise VerilogError(f"{path}: {where} has a second timing group "
                               f"{'with this when' if condition else 'without when'}")

        rise, fall = (read_entry(path, timing, table, where) for table in DELAYS)
        paths.append(Path(related, pin, condition, rise, fall))
    return paths

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def read_model(path, library, description):
    """The ports, function texts and specify paths of one described cell."""
    name  = description.name
    cell  = find_cell(path, library, description)
    pins  = read_pins(path, cell, name)
    ports = [port for port in description.ports if port.use == "signal"]
    inputs = [port.name for port in ports if port.direction == "input"]

    signals = {port.name for port in ports}
    for pin in pins:
        if pin not in signals:
            raise VerilogError(f"{path}: cell {name} pin {pin} is not a signal port "
                               f"of {description.path}")
    for port in ports:
        if port.name not in pins:
            raise VerilogError(f"{path}: cell {name} has no pin {port.name}, a signal port "
                               f"of {description.path}")
        direction = unquoted(single(path, pins[port.name], "direction",
                                    f"cell {name} pin {port.name}"))
        if direction != port.direction:
            raise VerilogError(f"{path}: cell {name} pin {port.name} is {direction}, "
                               f"and {description.path} gives {port.direction}")

    functions, paths = {}, []
    for port in ports:
        if port.direction != "output":
            continue
        group = pins[port.name]
        where = f"cell {name} output {port.name}"
        if not group.get_attributes("function"):
            raise VerilogError(f"{path}: {where} has no function")
        source = text(single(path, group, "function", where))
        where = f"{where} function '{source}'"
        tree = expression(path, where, source, inputs)
        check_function(path, where, tree, description.functions[port.name], inputs)
        functions[port.name] = render(tree)
        paths += read_paths(path, name, port.name, group, inputs)
    return Model(name, ports, functions, paths)

# ----------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------

def path_line(path, conditional):
    arc = f"({path.related} => {path.pin}) = ({path.rise}, {path.fall});"
    if path.condition is not None:
        return f"    if ({path.condition}) {arc}"
    if (path.related, path.pin) in conditional:
        return f"    ifnone {arc}"
    return f"    {arc}"


def write_module(model, liberty):
    lines = [RULE,
             f"// {model.name}.v    Generated by glean/verilog.py from {liberty}; do not edit"]
    if model.paths:
        lines.append(f"// specify delays are {ENTRY}")
    lines += [RULE, TIMESCALE, "`celldefine"]
    lines.append(f"module {model.name} ({', '.join(port.name for port in model.ports)});")
    lines += [f"  {port.direction} {port.name};" for port in model.ports]

    if model.functions:
        lines.append("")
        lines += [f"  assign {name} = {value};" for name, value in model.functions.items()]

    if model.paths:
        conditional = {(path.related, path.pin) for path in model.paths
                       if path.condition is not None}
        lines += ["", "  specify"]
        lines += [path_line(path, conditional) for path in model.paths]
        lines.append("  endspecify")

    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_models(liberty, descriptions):
    """Each description's cell name and model text, read from one Liberty file."""
    library = read_library(liberty, {description.name for description in descriptions})
    check_time_unit(liberty, library)
    return {description.name: write_module(read_model(liberty, library, description), liberty)
            for description in descriptions}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models of cells from Liberty.")
    parser.add_argument("liberty", help="the typical Liberty, build/lib/CORNER/glean.lib")
    parser.add_argument("outdir", help="the folder that gets CELL.v for each cell")
    parser.add_argument("descriptions", nargs="+", help="cells/CELL.toml")
    args = parser.parse_args(argv)
    try:
        descriptions = [describe.load(path) for path in args.descriptions]
        models = write_models(args.liberty, descriptions)
    except (VerilogError, describe.DescriptionError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1

    # every model is read before the first file is written, so a failure writes no file
    os.makedirs(args.outdir, exist_ok=True)
    for name, model in models.items():
        out = os.path.join(args.outdir, f"{name}.v")
        with open(out, "w", encoding="utf-8", newline="\n") as handle:
            handle.write(model)
        print(f"verilog: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
