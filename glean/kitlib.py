# ----------------------------------------------------------------------
# kitlib.py    Pin capacitances and timing tables of kit cells from Liberty
# ----------------------------------------------------------------------

import collections
import decimal
import os
import re

from liberty.parser import LibertyParser, LibertyParserError
from liberty.types import EscapedString

STDCELL_LIBERTY = os.path.join("libs.ref", "sg13g2_stdcell", "lib")
TYPICAL         = "typ_1p20V_25C"
TABLES          = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# unit prefixes of the header's time_unit and capacitive_load_unit
PREFIX = {"": "1", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}
TIME   = re.compile(r"^(\d+(?:\.\d*)?)([munpf]?)s$")

# index_1 is the input slew and index_2 the output load, in seconds and farads;
# each table holds a row for each slew and in it a value for each load, in seconds
Arc     = collections.namedtuple("Arc", "related pin slews loads " + " ".join(TABLES))
KitCell = collections.namedtuple("KitCell", "name capacitance arcs")


class KitLibError(Exception):
    """A kit Liberty file that is missing, unparsable, or lacks a cell, pin or table."""


def typical_liberty(kit):
    """The kit's typical Liberty, 1.20 V and 25 C, under the kit folder (ihp-sg13g2)."""
    return corner_liberty(kit, TYPICAL)


def corner_liberty(kit, corner):
    """The kit's Liberty of a corner named as the kit names it (slow_1p08V_125C)."""
    return os.path.join(kit, STDCELL_LIBERTY, f"sg13g2_stdcell_{corner}.lib")

# ----------------------------------------------------------------------
# Values and units
# ----------------------------------------------------------------------

def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def attribute(path, group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise KitLibError(f"{path}: {where} has {len(values)} {key} attributes, not one")
    return values[0]


def header_units(path, library):
    """Seconds per Liberty time unit and farads per capacitance unit, as decimals."""
    time = text(attribute(path, library, "time_unit", "the library")).strip()
    match = TIME.match(time)
    if not match:
        raise KitLibError(f"{path}: unreadable time_unit {time}")
    seconds = decimal.Decimal(match.group(1)) * decimal.Decimal(PREFIX[match.group(2)])

    load = attribute(path, library, "capacitive_load_unit", "the library")
    words = [text(word).strip().lower() for word in load] if isinstance(load, list) else []
    if len(words) != 2 or not words[1].endswith("f") or words[1][:-1] not in PREFIX:
        raise KitLibError(f"{path}: unreadable capacitive_load_unit {load}")
    try:
        farads = decimal.Decimal(words[0]) * decimal.Decimal(PREFIX[words[1][:-1]])
    except decimal.InvalidOperation:
        raise KitLibError(f"{path}: unreadable capacitive_load_unit {load}") from None
    return seconds, farads


def number(path, word, unit, where):
    # a decimal product keeps 0.0205647 ns the same float as 20.5647e-12 s
    try:
        value = decimal.Decimal(word.strip())
    except decimal.InvalidOperation:
        value = None
    if value is None or not value.is_finite():
        raise KitLibError(f"{path}: {where} holds an unreadable number {word!r}")
    return float(value * unit)


def numbers(path, values, unit, where):
    if not isinstance(values, list) or not values:
        raise KitLibError(f"{path}: {where} is not a quoted list of numbers")
    return [tuple(number(path, word, unit, where) for word in text(row).split(","))
            for row in values]

# ----------------------------------------------------------------------
# Cells, pins and arcs
# ----------------------------------------------------------------------

def unquoted(name):
    return text(name).strip().strip('"')


def read_library(path, names):
    """The library group of a Liberty file, parsed with only the named cells kept."""
    try:
        with open(path, encoding="utf-8") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise KitLibError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitLibError(f"{path}: cannot read the Liberty file ({error})") from None
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda cell: unquoted(cell) in names)
    try:
        library = parser.parse_liberty(data)
    except LibertyParserError as error:
        raise KitLibError(f"{path}: not a readable Liberty file ({error})") from None
    if library is None or library.group_name != "library":
        top = "none" if library is None else library.group_name
        raise KitLibError(f"{path}: the top group is {top}, not library")
    return library


def find_group(path, parent, kind, name, where):
    found = parent.get_groups(kind, name)
    named = kind if name is None else f"{kind} {name}"
    if not found:
        raise KitLibError(f"{path}: {where} has no {named}")
    if len(found) > 1:
        raise KitLibError(f"{path}: {where} has {len(found)} {named} groups, not one")
    return found[0]


def read_table(path, timing, table, units, where):
    """index_1 in seconds, index_2 in farads and the table's rows in seconds."""
    seconds, farads = units
    group = find_group(path, timing, table, None, where)
    where = f"{where} {table}"
    slews = numbers(path, attribute(path, group, "index_1", where), seconds, where)
    loads = numbers(path, attribute(path, group, "index_2", where), farads, where)
    rows  = numbers(path, attribute(path, group, "values", where), seconds, where)
    if len(slews) != 1 or len(loads) != 1:
        raise KitLibError(f"{path}: {where} index_1 or index_2 is not one list")
    if len(rows) != len(slews[0]) or any(len(row) != len(loads[0]) for row in rows):
        raise KitLibError(f"{path}: {where} values are not {len(slews[0])} rows "
                          f"of {len(loads[0])}")
    return slews[0], loads[0], tuple(rows)


def read_arc(path, cell, related, pin, units):
    """The unconditional timing group of pin with related_pin related, and its four tables."""
    where  = f"cell {cell.args[0]}"
    output = find_group(path, cell, "pin", pin, where)
    find_group(path, cell, "pin", related, where)
    where  = f"{where} arc {related} to {pin}"
    timing = [group for group in output.get_groups("timing")
              if [text(value) for value in group.get_attributes("related_pin")] == [related]
              and not group.get_attributes("when")]
    if len(timing) != 1:
        raise KitLibError(f"{path}: {where} has {len(timing)} timing groups without "
                          f"a when condition, not one")

    tables, grids = {}, set()
    for table in TABLES:
        slews, loads, tables[table] = read_table(path, timing[0], table, units, where)
        grids.add((slews, loads))
    if len(grids) != 1:
        raise KitLibError(f"{path}: {where} tables do not share one index grid")
    slews, loads = grids.pop()
    return Arc(related, pin, slews, loads, **tables)


def read_cell(path, name, arcs=(), pins=()):
    """One kit cell of a Liberty file: the capacitance in farads of each pin that gives
    one, which every pin in pins must, and for each (related pin, output pin) in arcs
    the Arc of its index grids and tables."""
    library = read_library(path, {name})
    units   = header_units(path, library)
    cell    = find_group(path, library, "cell", name, "the library")

    capacitance = {}
    for pin in cell.get_groups("pin"):
        if pin.get_attributes("capacitance"):
            where = f"cell {name} pin {pin.args[0]}"
            value = text(attribute(path, pin, "capacitance", where))
            capacitance[pin.args[0]] = number(path, value, units[1], f"{where} capacitance")
    for pin in pins:
        find_group(path, cell, "pin", pin, f"cell {name}")
        if pin not in capacitance:
            raise KitLibError(f"{path}: cell {name} pin {pin} gives no capacitance")

    found = {(related, pin): read_arc(path, cell, related, pin, units) for related, pin in arcs}
    return KitCell(name, capacitance, found)

# ----------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")


def read_header(path, templates):
    """The thresholds of a Liberty file, each a float, and for each named table
    template its index lists, index_1 in seconds and index_2 (where it has one) in farads."""
    library = read_library(path, ())
    seconds, farads = header_units(path, library)

    thresholds = {}
    for key in THRESHOLDS:
        word = text(attribute(path, library, key, "the library"))
        thresholds[key] = number(path, word, decimal.Decimal(1), f"the library's {key}")

    found = {}
    for name in templates:
        groups = [group for kind in ("lu_table_template", "power_lut_template")
                  for group in library.get_groups(kind, name)]
        if len(groups) != 1:
            raise KitLibError(f"{path}: the library has {len(groups)} templates {name}, not one")
        where = f"template {name}"
        first = numbers(path, attribute(path, groups[0], "index_1", where), seconds, where)
        second = ()
        if groups[0].get_attributes("index_2"):
            second = numbers(path, attribute(path, groups[0], "index_2", where), farads, where)[0]
        found[name] = (first[0], second)
    return thresholds, found
