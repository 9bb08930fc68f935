# ----------------------------------------------------------------------
# liberty.py    Liberty text of characterised GLEAN cells
# ----------------------------------------------------------------------

import collections

from glean import describe

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DIFFUSION     = "glean_diffusion_input"

# Liberty units of the written files, as the kit's, and the SI value of each
NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12

TimingArc = collections.namedtuple("TimingArc", "related sense side " + " ".join(TIMING_TABLES))
PowerArc  = collections.namedtuple("PowerArc", "related side rise_power fall_power")
InputPin  = collections.namedtuple("InputPin",
                                   "name rise_capacitance fall_capacitance max_transition diffusion")
OutputPin = collections.namedtuple("OutputPin",
                                   "name function max_capacitance min_capacitance timing power")
CellModel = collections.namedtuple("CellModel", "name area leakage inputs outputs kind")
Header    = collections.namedtuple("Header", "corner thresholds slews loads delay_template "
                                             "power_template generator sources")

# ----------------------------------------------------------------------
# Expressions and numbers
# ----------------------------------------------------------------------

SYMBOLS = {"and": "&", "or": "|", "xor": "^"}


def expression(tree):
    """A parsed function written with Liberty's operators and every group in parentheses."""
    kind = tree[0]
    if kind == "constant":
        return str(tree[1])
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return f"!{expression(tree[1])}"
    return f"({expression(tree[1])}{SYMBOLS[kind]}{expression(tree[2])})"


def function_text(text):
    return expression(describe.parse(text))


def when_text(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def sdf_text(side):
    return "(" + " && ".join(f"{pin} == 1'b{level}" for pin, level in side) + ")"


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row_text(values, scale):
    return ", ".join(number(value * scale) for value in values)

# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------

def table(name, template, rows, scale, header, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{row_text(header.slews, NS)}");',
             f'{pad}  index_2 ("{row_text(header.loads, PF)}");',
             f"{pad}  values ( \\"]
    for number_, row in enumerate(rows):
        end = ", \\" if number_ < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{row_text(row, scale)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def timing_group(arc, header):
    lines = ["      timing () {", f'        related_pin : "{arc.related}";']
    if arc.side:
        lines.append(f'        sdf_cond : "{sdf_text(arc.side)}";')
    lines += [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
    if arc.side:
        lines.append(f'        when : "{when_text(arc.side)}";')
    for name in TIMING_TABLES:
        lines += table(name, header.delay_template, getattr(arc, name), NS, header, 8)
    lines.append("      }")
    return lines


def power_group(arc, header):
    lines = ["      internal_power () {", f'        related_pin : "{arc.related}";']
    if arc.side:
        lines.append(f'        when : "{when_text(arc.side)}";')
    lines += table("rise_power", header.power_template, arc.rise_power, PJ, header, 8)
    lines += table("fall_power", header.power_template, arc.fall_power, PJ, header, 8)
    lines.append("      }")
    return lines


def cell_text(cell, header):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if cell.kind:
        lines += ["    dont_touch : true;", "    dont_use : true;",
                  f"    is_{'filler' if cell.kind == 'fill' else 'decap'}_cell : true;"]
    mean = sum(watts for _, watts in cell.leakage) / len(cell.leakage)
    lines.append(f"    cell_leakage_power : {number(mean * PW)};")
    for side, watts in cell.leakage:
        if side:
            lines += ["    leakage_power () {", f"      value : {number(watts * PW)};",
                      f'      when : "{when_text(side)}";', "    }"]

    for pin in cell.outputs:
        lines += [f"    pin ({pin.name}) {{", '      direction : "output";',
                  f'      function : "{function_text(pin.function)}";']
        if pin.timing:
            lines += [f"      min_capacitance : {number(pin.min_capacitance * PF)};",
                      f"      max_capacitance : {number(pin.max_capacitance * PF)};"]
        for arc in pin.timing:
            lines += timing_group(arc, header)
        for arc in pin.power:
            lines += power_group(arc, header)
        lines.append("    }")

    for pin in cell.inputs:
        capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
        lines += [f"    pin ({pin.name}) {{", '      direction : "input";',
                  f"      max_transition : {number(pin.max_transition * NS)};",
                  f"      capacitance : {number(capacitance * PF)};",
                  f"      rise_capacitance : {number(pin.rise_capacitance * PF)};",
                  f"      fall_capacitance : {number(pin.fall_capacitance * PF)};"]
        if pin.diffusion:
            lines.append(f"      {DIFFUSION} : true;")
        lines.append("    }")
    lines.append("  }")
    return lines

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

def library_text(header, cells):
    corner = header.corner
    name = f"glean_{corner.name}"
    rule = "/* " + "-" * 70 + " */"
    lines = [rule,
             f"/* glean.lib    GLEAN cells at {corner.name}, generated by {header.generator} */",
             f"/* from {', '.join(header.sources)}; do not edit */",
             rule,
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             f"  define ({DIFFUSION}, pin, boolean);"]
    lines += [f"  {key} : {number(value)};" for key, value in sorted(header.thresholds.items())]
    lines += ["  nom_process : 1;",
              f"  nom_temperature : {number(corner.temperature)};",
              f"  nom_voltage : {number(corner.vdd)};",
              f"  operating_conditions ({name}) {{",
              "    process : 1;",
              f"    temperature : {number(corner.temperature)};",
              f"    voltage : {number(corner.vdd)};",
              "  }",
              f"  default_operating_conditions : {name};",
              f"  lu_table_template ({header.delay_template}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{row_text(header.slews, NS)}");',
              f'    index_2 ("{row_text(header.loads, PF)}");',
              "  }",
              f"  power_lut_template ({header.power_template}) {{",
              "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{row_text(header.slews, NS)}");',
              f'    index_2 ("{row_text(header.loads, PF)}");',
              "  }"]
    for cell in sorted(cells, key=lambda cell: cell.name):
        lines += cell_text(cell, header)
    lines.append("}")
    return "\n".join(lines) + "\n"
