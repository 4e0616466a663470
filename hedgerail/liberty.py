# ============================================================================
# liberty.py    Liberty writer and reader for hedgerail cells
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

# ----------------------------------------------------------------------------
# Library conventions
# ----------------------------------------------------------------------------
# Units follow the kit's own Liberty, so that a block reads both libraries
# with the same scale. Internal energies are then in pJ.

TIME_UNIT       = "1ns"
VOLTAGE_UNIT    = "1V"
CURRENT_UNIT    = "1uA"
LEAKAGE_UNIT    = "1pW"
RESISTANCE_UNIT = "1kohm"

DELAY_THRESHOLD_PCT = 50
SLEW_LOWER_PCT      = 10
SLEW_UPPER_PCT      = 90

SECOND   = 1e9
FARAD    = 1e12
JOULE    = 1e12
WATT     = 1e12

DELAY_TEMPLATE  = "delay_template"
ENERGY_TEMPLATE = "energy_template"


@dataclass
class Table:
    slews:  list
    loads:  list
    values: list


@dataclass
class Arc:
    related_pin: str
    edge:        str
    when:        str
    delay:       Table
    slew:        Table
    energy:      Table
    side_state:  dict = field(default_factory=dict)


@dataclass
class Pin:
    name:        str
    direction:   str
    capacitance: float = 0.0
    function:    str = ""
    arcs:        list = field(default_factory=list)
    energy:      dict = field(default_factory=dict)
    max_load:    float = 0.0


@dataclass
class Cell:
    name:    str
    area:    float
    pins:    list
    leakage: list


@dataclass
class Library:
    name:  str
    vdd:   float
    temp:  float
    slews: list
    loads: list
    cells: list


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def index_text(values, scale):
    return ", ".join(number(value * scale) for value in values)


def table_lines(group, template, table, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{group} ({template}) {{",
             f'{pad}  index_1 ("{index_text(table.slews, SECOND)}");',
             f'{pad}  index_2 ("{index_text(table.loads, FARAD)}");',
             f"{pad}  values ( \\"]
    rows = [f'{pad}    "{index_text(row, scale)}"' for row in table.values]
    lines += [row + (", \\" if position < len(rows) - 1 else " \\")
              for position, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

TIMING_TYPES = {"rise": "combinational_rise", "fall": "combinational_fall"}
DELAY_GROUPS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
POWER_GROUPS = {"rise": "rise_power", "fall": "fall_power"}


def timing_lines(arc):
    delay_group, slew_group = DELAY_GROUPS[arc.edge]
    lines = ["      timing () {",
             f'        related_pin : "{arc.related_pin}";',
             "        timing_sense : positive_unate;",
             f"        timing_type : {TIMING_TYPES[arc.edge]};"]
    if arc.when:
        lines += [f'        when : "{arc.when}";',
                  f'        sdf_cond : "{sdf_condition(arc.when)}";']
    lines += table_lines(delay_group, DELAY_TEMPLATE, arc.delay, SECOND, 8)
    lines += table_lines(slew_group, DELAY_TEMPLATE, arc.slew, SECOND, 8)
    lines.append("      }")
    return lines


def power_lines(arc):
    lines = ["      internal_power () {",
             f'        related_pin : "{arc.related_pin}";']
    if arc.when:
        lines.append(f'        when : "{arc.when}";')
    lines += table_lines(POWER_GROUPS[arc.edge], ENERGY_TEMPLATE, arc.energy, JOULE, 8)
    lines.append("      }")
    return lines


def sdf_condition(when):
    text = when.replace("&", " && ").replace("|", " || ")
    return " ".join(text.split())


def pin_lines(pin):
    lines = [f"    pin ({pin.name}) {{",
             f"      direction : {pin.direction};"]
    if pin.direction == "input":
        lines.append(f"      capacitance : {number(pin.capacitance * FARAD)};")
        if pin.energy:
            lines.append("      internal_power () {")
            for edge, value in pin.energy.items():
                lines += [f"        {POWER_GROUPS[edge]} (scalar) {{",
                          f'          values ("{number(value * JOULE)}");',
                          "        }"]
            lines.append("      }")
    else:
        lines.append(f'      function : "{pin.function}";')
        if pin.max_load:
            lines.append(f"      max_capacitance : {number(pin.max_load * FARAD)};")
        for arc in pin.arcs:
            lines += timing_lines(arc)
        for arc in pin.arcs:
            lines += power_lines(arc)
    lines.append("    }")
    return lines


def cell_lines(cell):
    mean_leakage = sum(value for _, value in cell.leakage) / len(cell.leakage)
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(cell.area)};",
             f"    cell_leakage_power : {number(mean_leakage * WATT)};"]
    for when, value in cell.leakage:
        lines += ["    leakage_power () {",
                  f'      when : "{when}";',
                  f"      value : {number(value * WATT)};",
                  "    }"]
    for pin in cell.pins:
        lines += pin_lines(pin)
    lines.append("  }")
    return lines


def header_lines(library, generator):
    return [
        f"/* {library.name}.lib    generated by {generator}, do not edit */",
        "",
        f"library ({library.name}) {{",
        "  delay_model : table_lookup;",
        f'  time_unit : "{TIME_UNIT}";',
        f'  voltage_unit : "{VOLTAGE_UNIT}";',
        f'  current_unit : "{CURRENT_UNIT}";',
        f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
        f'  pulling_resistance_unit : "{RESISTANCE_UNIT}";',
        "  capacitive_load_unit (1, pf);",
        f"  input_threshold_pct_rise : {DELAY_THRESHOLD_PCT};",
        f"  input_threshold_pct_fall : {DELAY_THRESHOLD_PCT};",
        f"  output_threshold_pct_rise : {DELAY_THRESHOLD_PCT};",
        f"  output_threshold_pct_fall : {DELAY_THRESHOLD_PCT};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOWER_PCT};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOWER_PCT};",
        f"  slew_upper_threshold_pct_rise : {SLEW_UPPER_PCT};",
        f"  slew_upper_threshold_pct_fall : {SLEW_UPPER_PCT};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(library.temp)};",
        f"  nom_voltage : {number(library.vdd)};",
        f"  operating_conditions ({library.name}) {{",
        "    process : 1;",
        f"    temperature : {number(library.temp)};",
        f"    voltage : {number(library.vdd)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_text(library.slews, SECOND)}");',
        f'    index_2 ("{index_text(library.loads, FARAD)}");',
        "  }",
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_text(library.slews, SECOND)}");',
        f'    index_2 ("{index_text(library.loads, FARAD)}");',
        "  }",
    ]


def write(library, path, generator):
    lines = header_lines(library, generator)
    for cell in library.cells:
        lines += cell_lines(cell)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

LIBERTY_TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([A-Za-z_0-9.!&|+\-*/\[\]^\']+)|([(){}:;,]))')


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind:       str
    arguments:  list
    attributes: dict = field(default_factory=dict)
    children:   list = field(default_factory=list)

    def groups(self, kind):
        return [child for child in self.children if child.kind == kind]

    def named(self, kind, name):
        return next((child for child in self.groups(kind) if child.arguments[:1] == [name]), None)


TRAILING_SPACE = re.compile(r"\s*\Z")


def tokens(text, where):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    position = 0
    result = []
    while position < len(text):
        if TRAILING_SPACE.match(text, position):
            break
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{where}: line {line}: cannot read '{text[position:position + 20].strip()}'")
        quoted, word, mark = match.groups()
        result.append(("word", quoted) if quoted is not None else ("word", word) if word is not None else ("mark", mark))
        position = match.end()
    return result


def parse(text, where="Liberty"):
    items = tokens(text, where)
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(items) or items[position] != ("mark", mark):
            found = items[position][1] if position < len(items) else "the end"
            raise LibertyError(f"{where}: expected '{mark}' but found '{found}'")
        position += 1

    def values():
        nonlocal position
        found = []
        while position < len(items) and items[position] != ("mark", ")"):
            kind, value = items[position]
            if kind == "word":
                found.append(value)
            elif value != ",":
                raise LibertyError(f"{where}: unexpected '{value}' in a list")
            position += 1
        expect(")")
        return found

    def body(group):
        nonlocal position
        while True:
            if position >= len(items):
                raise LibertyError(f"{where}: group {group.kind} is not closed")
            if items[position] == ("mark", "}"):
                position += 1
                return group
            kind, name = items[position]
            if kind != "word":
                raise LibertyError(f"{where}: unexpected '{name}' in group {group.kind}")
            position += 1
            if position < len(items) and items[position] == ("mark", ":"):
                position += 1
                if position >= len(items) or items[position][0] != "word":
                    raise LibertyError(f"{where}: attribute {name} has no value")
                group.attributes[name] = items[position][1]
                position += 1
                expect(";")
            elif position < len(items) and items[position] == ("mark", "("):
                position += 1
                arguments = values()
                if position < len(items) and items[position] == ("mark", "{"):
                    position += 1
                    group.children.append(body(Group(name, arguments)))
                else:
                    expect(";")
                    group.attributes[name] = arguments
            else:
                raise LibertyError(f"{where}: {name} is neither an attribute nor a group")

    if len(items) < 4 or items[0] != ("word", "library"):
        raise LibertyError(f"{where}: does not start with a library group")
    position = 1
    expect("(")
    arguments = values()
    expect("{")
    library = body(Group("library", arguments))
    if position != len(items):
        raise LibertyError(f"{where}: text follows the library group")
    return library


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty ({error.strerror})") from error
    return parse(text, str(path))


def table_grid(group, where):
    """Slew index, load index and rows of a table group, in library units."""
    try:
        slews = [float(value) for value in group.attributes["index_1"][0].split(",")]
        loads = [float(value) for value in group.attributes["index_2"][0].split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group.attributes["values"]]
    except (KeyError, IndexError, ValueError):
        raise LibertyError(f"{where}: table {group.kind} lacks a readable index or values") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{where}: table {group.kind} does not match its indices")
    return slews, loads, rows


def table_value(group, slew, load, where):
    """Value of a table group at one of its grid points, in library units."""
    slews, loads, rows = table_grid(group, where)
    for row, value in enumerate(slews):
        for column, other in enumerate(loads):
            if abs(value - slew) < 1e-9 and abs(other - load) < 1e-9:
                return rows[row][column]
    raise LibertyError(f"{where}: table {group.kind} has no point at slew {slew:g} and load {load:g}")


def table_interpolated(group, slew, load, where):
    """Bilinear value of a table group inside its index range, in library units."""
    slews, loads, rows = table_grid(group, where)

    def bracket(axis, value, name):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise LibertyError(f"{where}: table {group.kind} has no {name} {value:g}, "
                               f"its index runs from {axis[0]:g} to {axis[-1]:g}")
        if len(axis) == 1:
            return 0, 0, 0.0
        upper = next(index for index in range(1, len(axis)) if value <= axis[index] + 1e-9)
        share = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, upper, min(max(share, 0.0), 1.0)

    low_row, high_row, along_slew = bracket(slews, slew, "slew")
    low_column, high_column, along_load = bracket(loads, load, "load")

    def across(row):
        return rows[row][low_column] + (rows[row][high_column] - rows[row][low_column]) * along_load

    return across(low_row) + (across(high_row) - across(low_row)) * along_slew
