# ------------------------------------------------------------------------
# datasheet.py  One-page datasheet of a cell in reStructuredText
# ------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells.table import SUPPLY_USES, TableError, read_entry  # noqa: E402
from char.verilog import (CONSTRAINT_KINDS, FLIPFLOP_LEGAL, Latch, WriterError, check_units,  # noqa: E402
                          find_cell, flipflop_delays, input_pins, mux_roles, numbers, read_flipflop,
                          read_flipflop_arcs, read_function, read_latch, read_legal, read_liberty, table_entry,
                          write_atomic)
from char.verilog import read_table as read_cell_table  # noqa: E402

GENERATOR  = "char/datasheet.py"
OUR_RUN    = "written by char/characterise.py on the netlist of signoff extract"

# Grid points, in ns and pF
DELAY_SLEW  = 0.0966
LOADS       = (0.0234, 0.108)
DATA_SLEW   = 0.0186
ENABLE_SLEW = 0.0186

PS_PER_NS = 1000.0
FF_PER_PF = 1000.0
PW_PER    = {"m": 1e9, "u": 1e6, "n": 1e3, "p": 1.0, "f": 1e-3}

DELAY_EDGES      = ("cell_rise", "cell_fall")
CONSTRAINT_EDGES = ("rise_constraint", "fall_constraint")
CONSTRAINTS      = ("setup_falling", "hold_falling")
WIDTH_LEVELS     = {"rise_constraint": "high", "fall_constraint": "low"}
READINGS         = {"point": "at the grid point", "largest": "largest in the table"}
SUPPLIES         = {"power": "Power supply", "ground": "Ground"}

# The cell table has no pin descriptions yet, so a flip-flop takes these
# unless its entry gives a description table of its own.
FLIPFLOP_PINS = {
    "CK":      "Clock, active on the rising edge",
    "D":       "Functional data",
    "SE":      "Scan enable, high selects the scan inputs",
    "SEB":     "Complement of SE",
    "SCI_PDH": "Scan data into the PDH side of the master",
    "SCI_NDH": "Scan data into the NDH side of the master",
    "CNF":     "High splits the slave so that Q holds while the scan state shifts",
    "Q":       "Data output",
    "SCO_PDH": "Buffered copy of the slave's PDH node",
    "SCO_NDH": "Buffered copy of the slave's NDH node",
}
CONSTRAINT_NAMES = {"setup_rising": "Setup of {pin}", "hold_rising": "Hold of {pin}",
                    "setup_falling": "Setup of {pin} to falling {clock}",
                    "hold_falling": "Hold of {pin} to falling {clock}"}

DatasheetError = WriterError


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------
@dataclass
class Table:
    axes: list
    values: list
    where: str

    def at(self, point):
        """The value at an exact grid point, given as {template variable: value}."""
        place = []
        for variable, index in self.axes:
            if variable not in point:
                raise DatasheetError(f"{self.where}: the table has an axis of {variable}, "
                                     f"which the datasheet does not read for this figure")
            # Equal to the ninth digit, so that a point printed as
            # 0.09660000000000001 is still the point 0.0966.
            found = [at for at, value in enumerate(index) if math.isclose(value, point[variable], rel_tol=1e-9)]
            if not found:
                raise DatasheetError(f"{self.where}: {point[variable]!r} is not a point of the {variable} index "
                                     f"({', '.join(repr(value) for value in index)}), and the datasheet "
                                     f"reads tables only at grid points")
            place.append(found[0])
        if len(place) == 1:
            return self.values[0][place[0]]
        return self.values[place[0]][place[1]]

    def largest(self):
        return max(max(row) for row in self.values)


def read_lookup(library, timing, name, arc, path):
    groups = timing.children(name)
    if not groups:
        raise DatasheetError(f"{path}:{timing.line}: {arc} has no {name} table")
    if len(groups) > 1:
        raise DatasheetError(f"{path}:{timing.line}: {arc} has {len(groups)} {name} tables")
    group = groups[0]
    where = f"{path}:{group.line}"

    template = library.child("lu_table_template", group.args[0]) if len(group.args) == 1 else None
    if template is None:
        raise DatasheetError(f"{where}: {name} of {arc} names no template of the library "
                             f"({', '.join(group.args) or 'none'})")

    # Axes
    axes = []
    for axis in (1, 2, 3):
        variable = template.simple.get(f"variable_{axis}")
        if variable is None:
            break
        index = group.complex.get(f"index_{axis}") or template.complex.get(f"index_{axis}")
        if not index:
            raise DatasheetError(f"{where}: no index_{axis} in the table or its template")
        axes.append((variable, numbers(",".join(index[0]), where)))
    if not 1 <= len(axes) <= 2:
        raise DatasheetError(f"{where}: template {group.args[0]} has {len(axes)} axes, "
                             f"and the datasheet reads tables of one or two")

    # Values
    values = [numbers(row, where) for row in group.complex.get("values", [[]])[0]]
    rows = len(axes[0][1]) if len(axes) == 2 else 1
    columns = len(axes[-1][1])
    if len(values) != rows or any(len(row) != columns for row in values):
        raise DatasheetError(f"{where}: values of {name} are not {rows} by {columns} as the index says")
    return Table(axes, values, where)


def number(text, where):
    found = numbers(text, where)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {text!r} is not one number")
    return found[0]


# ------------------------------------------------------------------------
# Cell in Liberty
# ------------------------------------------------------------------------
@dataclass
class Figures:
    latch: Latch
    leakage: float = 0.0
    capacitance: dict = field(default_factory=dict)
    times: dict = field(default_factory=dict)


def leakage_scale(library, path):
    unit = library.simple.get("leakage_power_unit", "")
    match = re.fullmatch(r"(1|10|100)([munpf])W", unit)
    if not match:
        raise DatasheetError(f"{path}: leakage_power_unit is {unit or 'missing'}, "
                             f"the datasheet takes 1, 10 or 100 of mW, uW, nW, pW or fW")
    return int(match.group(1)) * PW_PER[match.group(2)]


def timing_group(cell, pin, related, kind, name, path):
    group = cell.child("pin", pin)
    if group is None:
        raise DatasheetError(f"{path}: {name} has no pin {pin}")
    found = [timing for timing in group.children("timing")
             if timing.simple.get("related_pin") == related
             and timing.simple.get("timing_type", "combinational") == kind]
    if len(found) > 1:
        raise DatasheetError(f"{path}:{found[1].line}: {name} has the {kind} arc from {related} to {pin} "
                             f"{len(found)} times")
    return found[0] if found else None


def read_figures(path, name):
    """Delays, constraints, leakage and input capacitance of one cell in one Liberty file."""
    library = read_liberty(path)
    check_units(library, path)
    cell = find_cell(library, name, path)
    figures = Figures(read_latch(cell, name, path))
    latch = figures.latch

    # Delays
    for start, related, kind in (("data", latch.data, "combinational"), ("enable", latch.enable, "rising_edge")):
        arc = f"the {kind} arc from {related} to {latch.output} of {name}"
        timing = timing_group(cell, latch.output, related, kind, name, path)
        if timing is None:
            raise DatasheetError(f"{path}: {name} has no {kind} arc from {related} to {latch.output}")
        for edge in DELAY_EDGES:
            table = read_lookup(library, timing, edge, arc, path)
            for load in LOADS:
                point = {"input_net_transition": DELAY_SLEW, "total_output_net_capacitance": load}
                figures.times[(start, edge, load)] = table.at(point)

    # Setup, hold and pulse width
    point = {"constrained_pin_transition": DATA_SLEW, "related_pin_transition": ENABLE_SLEW}
    for kind in CONSTRAINTS:
        arc = f"the {kind} arc from {latch.enable} to {latch.data} of {name}"
        timing = timing_group(cell, latch.data, latch.enable, kind, name, path)
        if timing is None:
            raise DatasheetError(f"{path}: {name} has no {kind} arc from {latch.enable} to {latch.data}")
        for edge in CONSTRAINT_EDGES:
            table = read_lookup(library, timing, edge, arc, path)
            figures.times[(kind, edge, "point")] = table.at(point)
            figures.times[(kind, edge, "largest")] = table.largest()

    # On the clock pin both slews are that of the clock.
    width = {"constrained_pin_transition": ENABLE_SLEW, "related_pin_transition": ENABLE_SLEW}
    timing = timing_group(cell, latch.enable, latch.enable, "min_pulse_width", name, path)
    arc = f"the min_pulse_width arc of {latch.enable} of {name}"
    for edge in CONSTRAINT_EDGES:
        if timing is None or not timing.children(edge):
            continue
        table = read_lookup(library, timing, edge, arc, path)
        figures.times[("min_pulse_width", edge, "point")] = table.at(width)
        figures.times[("min_pulse_width", edge, "largest")] = table.largest()

    # Input capacitance
    for pin in cell.children("pin"):
        if pin.simple.get("direction") == "input":
            if "capacitance" not in pin.simple:
                raise DatasheetError(f"{path}:{pin.line}: input {pin.args[0]} of {name} has no capacitance")
            figures.capacitance[pin.args[0]] = number(pin.simple["capacitance"], f"{path}:{pin.line}")

    # Leakage
    leakage = cell.simple.get("cell_leakage_power")
    if leakage is None:
        raise DatasheetError(f"{path}:{cell.line}: {name} has no cell_leakage_power")
    figures.leakage = number(leakage, f"{path}:{cell.line}") * leakage_scale(library, path)
    return figures


# ------------------------------------------------------------------------
# Flip-flop in Liberty
# ------------------------------------------------------------------------
@dataclass
class Clocked:
    roles: dict
    next_state: str
    flipflop: object = None
    leakage: float = 0.0
    capacitance: dict = field(default_factory=dict)
    times: dict = field(default_factory=dict)


def plain_timing(cell, pin, related, kind, name, path):
    """The one timing group of an arc without a when condition, or None.

    The kit gives some arcs twice, once under a condition such as SCE and
    once without, with the same tables, so the conditional ones are left
    out.
    """
    group = cell.child("pin", pin)
    if group is None:
        raise DatasheetError(f"{path}: {name} has no pin {pin}")
    found = [timing for timing in group.children("timing")
             if timing.simple.get("related_pin") == related
             and timing.simple.get("timing_type", "combinational") == kind and "when" not in timing.simple]
    if len(found) > 1:
        raise DatasheetError(f"{path}:{found[1].line}: {name} has the {kind} arc from {related} to {pin} "
                             f"{len(found)} times without a condition")
    return found[0] if found else None


def read_clocked(library, path, name, ours):
    """Delays, constraints, leakage and input capacitance of a flip-flop in one Liberty file.

    Our own cell is read as strictly as the Verilog writer reads it. A kit
    cell is read only for its clock, its next state and the output of
    that state.
    """
    check_units(library, path)
    cell = find_cell(library, name, path)
    flops = cell.children("ff")
    if len(flops) != 1:
        raise DatasheetError(f"{path}: {name} has {len(flops)} ff groups, and the page reads flip-flops with one")
    flop = flops[0]
    where = f"{path}:{flop.line}"
    flipflop = None
    if ours:
        flipflop = read_flipflop(cell, name, path)
        read_flipflop_arcs(library, cell, flipflop, name, path)
    clock = flop.simple.get("clocked_on", "")
    if clock not in input_pins(cell):
        raise DatasheetError(f"{where}: the ff of {name} needs an input pin as clocked_on, found {clock!r}")
    next_text = flop.simple.get("next_state", "")
    roles = mux_roles(read_function(next_text, f"{where}: next_state of {name}"))
    if roles is None:
        raise DatasheetError(f"{where}: next_state of {name} ({next_text}) is neither one pin nor a two-way "
                             f"scan multiplexer, so the page cannot match its pins with the kit's")
    roles["clock"] = clock

    # Timed output
    if ours:
        delays = sorted(flipflop_delays(flipflop))
        roles["output"] = next(pin for pin, state in flipflop.outputs if state == "L")
    else:
        state = flop.args[0] if flop.args else ""
        outputs = [pin.args[0] for pin in cell.children("pin")
                   if pin.simple.get("direction") == "output" and pin.simple.get("function") == state]
        if not outputs:
            raise DatasheetError(f"{path}: {name} has no output whose function is {state!r}")
        roles["output"] = outputs[0]
        delays = [(outputs[0], clock, "rising_edge")]
    figures = Clocked(roles, next_text, flipflop)

    # Delays
    for output, related, kind in delays:
        arc = f"the {kind} arc from {related} to {output} of {name}"
        timing = plain_timing(cell, output, related, kind, name, path)
        if timing is None:
            raise DatasheetError(f"{path}: {name} has no {kind} arc from {related} to {output}")
        for edge in DELAY_EDGES:
            table = read_lookup(library, timing, edge, arc, path)
            for load in LOADS:
                point = {"input_net_transition": DELAY_SLEW, "total_output_net_capacitance": load}
                figures.times[("delay", output, related, edge, load)] = table.at(point)

    # Setup and hold
    point = {"constrained_pin_transition": DATA_SLEW, "related_pin_transition": ENABLE_SLEW}
    constrained = sorted(input_pins(cell) - {clock}) if ours else \
        [roles[role] for role in ("data", "select", "scan") if role in roles]
    for pin in constrained:
        for kind in CONSTRAINT_KINDS:
            timing = plain_timing(cell, pin, clock, kind, name, path)
            if timing is None:
                continue
            arc = f"the {kind} arc from {clock} to {pin} of {name}"
            for edge in CONSTRAINT_EDGES:
                if not timing.children(edge):
                    continue
                table = read_lookup(library, timing, edge, arc, path)
                figures.times[(kind, pin, edge, "point")] = table.at(point)
                figures.times[(kind, pin, edge, "largest")] = table.largest()

    # Pulse width of the clock, whose slew stands on both axes
    width = {"constrained_pin_transition": ENABLE_SLEW, "related_pin_transition": ENABLE_SLEW}
    timing = plain_timing(cell, clock, clock, "min_pulse_width", name, path)
    for edge in CONSTRAINT_EDGES:
        if timing is None or not timing.children(edge):
            continue
        table = read_lookup(library, timing, edge, f"the min_pulse_width arc of {clock} of {name}", path)
        figures.times[("min_pulse_width", clock, edge, "point")] = table.at(width)
        figures.times[("min_pulse_width", clock, edge, "largest")] = table.largest()

    # Input capacitance
    for pin in cell.children("pin"):
        if ours and pin.simple.get("direction") == "input":
            if "capacitance" not in pin.simple:
                raise DatasheetError(f"{path}:{pin.line}: input {pin.args[0]} of {name} has no capacitance")
            figures.capacitance[pin.args[0]] = number(pin.simple["capacitance"], f"{path}:{pin.line}")

    # Leakage
    leakage = cell.simple.get("cell_leakage_power")
    if leakage is None:
        raise DatasheetError(f"{path}:{cell.line}: {name} has no cell_leakage_power")
    figures.leakage = number(leakage, f"{path}:{cell.line}") * leakage_scale(library, path)
    return figures


# ------------------------------------------------------------------------
# Cell in LEF
# ------------------------------------------------------------------------
def read_size(path, name):
    """(width, height) in um from the SIZE of a macro."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"LEF file {path} does not exist") from None
    except UnicodeDecodeError as error:
        raise DatasheetError(f"LEF file {path} is not text ({error})") from None

    words = re.sub(r"#[^\n]*", "", text).split()
    starts = [at for at in range(len(words) - 1) if words[at:at + 2] == ["MACRO", name]]
    if not starts:
        raise DatasheetError(f"{path}: macro {name} is not in the LEF")
    size = None
    for at in range(starts[0] + 2, len(words) - 1):
        if words[at:at + 2] == ["END", name]:
            break
        if words[at] == "SIZE":
            size = words[at + 1:at + 5]
    else:
        raise DatasheetError(f"{path}: macro {name} has no END {name}")

    if size is None or len(size) != 4 or size[1] != "BY" or size[3] != ";":
        raise DatasheetError(f"{path}: macro {name} has no SIZE width BY height")
    return number(size[0], f"{path}: SIZE of {name}"), number(size[2], f"{path}: SIZE of {name}")


# ------------------------------------------------------------------------
# Page text
# ------------------------------------------------------------------------
@dataclass
class Cell:
    name: str
    size: tuple
    figures: dict


def shown(value, places):
    text = f"{value:.{places}f}"
    return text.lstrip("-") if float(text) == 0 else text


def shown_path(path):
    """The path relative to the repository, or only its name for a file outside it."""
    full = Path(path).resolve()
    return full.relative_to(ROOT).as_posix() if full.is_relative_to(ROOT) else full.name


def listing(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def title(text, mark, over=False):
    rule = mark * len(text)
    return [rule, text, rule, ""] if over else [text, rule, ""]


def list_table(widths, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in rows:
        for column, item in enumerate(row):
            lines.append(f"   {'*' if column == 0 else ' '} - {item}".rstrip())
    return lines + [""]


def time_row(cells, corners, key):
    row = []
    for cell in cells:
        for corner in corners:
            value = cell.figures[corner].times.get(key)
            row.append("none" if value is None else shown(value * PS_PER_NS, 1))
    return row


def page_text(ours, kit, corners, function, pins, sources):
    latch = ours.figures[corners[0]].latch
    data, enable, output = latch.data, latch.enable, latch.output
    both = (ours, kit)
    columns = [f"{cell.name} {corner} (ps)" for cell in both for corner in corners]

    # Pins
    capacitance = ours.figures[corners[0]].capacitance
    pin_rows = [["Pin", "Direction", "Description", f"Capacitance at {corners[0]} (fF)"]]
    for pin, direction, description in pins:
        load = shown(capacitance[pin] * FF_PER_PF, 2) if pin in capacitance else ""
        pin_rows.append([pin, direction, description, load])

    # Sizes
    size_rows = [["Cell", "Width (um)", "Height (um)", "Area (um2)"]]
    for cell in both:
        width, height = cell.size
        size_rows.append([cell.name, shown(width, 3), shown(height, 3), shown(width * height, 2)])

    # Delays
    delay_rows = [["Arc", f"{output} edge", "Load (fF)"] + columns]
    for start, pin in (("data", data), ("enable", enable)):
        for edge in DELAY_EDGES:
            for load in LOADS:
                delay_rows.append([f"{pin} to {output}", edge.split("_")[1], shown(load * FF_PER_PF, 1)]
                                  + time_row(both, corners, (start, edge, load)))

    # Constraints
    names = {"setup_falling": f"Setup of {data}", "hold_falling": f"Hold of {data}",
             "min_pulse_width": f"Pulse width of {enable}"}
    keys = [(kind, edge, reading) for kind in names for edge in CONSTRAINT_EDGES for reading in READINGS]
    present = [key for key in keys if any(key in cell.figures[corner].times for cell in both for corner in corners)]
    constraint_rows = [["Constraint", "Edge", "Reading"] + columns]
    for kind, edge, reading in present:
        if kind == "min_pulse_width":
            level = f"{enable} {WIDTH_LEVELS[edge]}"
        else:
            level = f"{data} {edge.split('_')[0]}"
        constraint_rows.append([names[kind], level, READINGS[reading]] + time_row(both, corners, (kind, edge, reading)))
    checked = f"Setup and hold of {data}"
    if any(kind == "min_pulse_width" for kind, _, _ in present):
        checked += f" and the pulse width of {enable}"

    # Leakage
    leakage_rows = [["Cell"] + [f"{corner} (pW)" for corner in corners]]
    for cell in both:
        leakage_rows.append([cell.name] + [shown(cell.figures[corner].leakage, 1) for corner in corners])

    # Sources
    our_libs = listing([f"{path} ({corner})" for corner, path in sources["ours"]])
    kit_libs = listing([path for _, path in sources["kit"]])

    lines = [
        f".. Generated by {GENERATOR}. Do not edit this page, since the next run",
        "   writes it again from the files named in Section 6.",
        "",
        *title(f"{ours.name} datasheet", "=", over=True),
        f'The cell table gives {ours.name} the function "{function}". Its Liberty models it '
        f"as a latch with data input {data}, enable {enable} and output {output}. Each figure "
        f"below stands beside the same figure of the kit's {kit.name}.",
        "",
        *title("1 Pins", "="),
        f"The pins of {ours.name} are listed below with the capacitance of each input at {corners[0]}.",
        "",
        *list_table((8, 10, 50, 20), pin_rows),
        *title("2 Size", "="),
        "Width and height are the SIZE of each cell in its LEF, and the area is their product.",
        "",
        *list_table((30, 20, 20, 20), size_rows),
        *title("3 Delays", "="),
        f"Delays to {output} are read at an input slew of {shown(DELAY_SLEW * PS_PER_NS, 1)} ps and at loads "
        f"of {listing([shown(load * FF_PER_PF, 1) + ' fF' for load in LOADS])}, which are grid points "
        f"of both cells' tables.",
        "",
        *list_table([12, 8, 8] + [10] * len(columns), delay_rows),
        *title("4 Timing constraints", "="),
        f"{checked} are read at a {data} slew of {shown(DATA_SLEW * PS_PER_NS, 1)} ps and a {enable} slew "
        f"of {shown(ENABLE_SLEW * PS_PER_NS, 1)} ps, and each is also given as the largest value of its "
        f"table, which is the one a timer may use.",
        "",
        *list_table([14, 10, 14] + [10] * len(columns), constraint_rows),
        *title("5 Leakage", "="),
        "Leakage is the cell_leakage_power of each cell in its Liberty. It is the settled figure of a state held "
        "long enough for PDH and NDH to stop moving, and for some microseconds after a write the cell draws more "
        "than that, which neither the leakage nor the internal energy includes.",
        "",
        *list_table([30] + [20] * len(corners), leakage_rows),
        *title("6 Sources", "="),
        f"The figures of {ours.name} come from Liberty file {our_libs}, {OUR_RUN}. Its function and pins "
        f"come from {sources['table']} and its size from {sources['lef']}. The figures of {kit.name} come "
        f"from the kit's Liberty {kit_libs} and its LEF {sources['kit_lef']}.",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Flip-flop page
# ------------------------------------------------------------------------
def kit_key(key, ours, kit):
    """key of one of our figures as it stands in a kit cell, or None when the kit has no such pin."""
    pins = {pin: role for role, pin in ours.roles.items()}
    positions = (1, 2) if key[0] == "delay" else (1,)
    translated = list(key)
    for position in positions:
        role = pins.get(key[position])
        if role not in kit.roles:
            return None
        translated[position] = kit.roles[role]
    return tuple(translated)


def clocked_row(cells, corners, key):
    row = []
    ours = cells[0].figures[corners[0]]
    for cell in cells:
        for corner in corners:
            figures = cell.figures[corner]
            found = key if cell is cells[0] else kit_key(key, ours, figures)
            value = None if found is None else figures.times.get(found)
            row.append("none" if value is None else shown(value * PS_PER_NS, 1))
    return row


def flipflop_page(ours, kits, corners, function, legal, pins, sources, scanhold):
    first = ours.figures[corners[0]]
    flipflop, roles = first.flipflop, first.roles
    clock, enable = flipflop.clock, flipflop.enable
    cells = (ours, *kits)
    columns = [f"{cell.name} {corner} (ps)" for cell in cells for corner in corners]
    order = [pin for pin, _, _ in pins]
    states = dict(flipflop.outputs)
    open_level, shut_level, release = ("low", "high", "falls") if flipflop.enable_low else ("high", "low", "rises")

    # Kit pins that stand in for ours
    stand_in = []
    for cell in kits:
        for role, pin in cell.figures[corners[0]].roles.items():
            if role in roles and pin != roles[role] and (pin, roles[role]) not in stand_in:
                stand_in.append((pin, roles[role]))
    kit_names = listing([cell.name for cell in kits])
    intro = f"Each figure below stands beside the same figure of the kit's {kit_names}"
    if stand_in:
        intro += (f", whose {listing([pin for pin, _ in stand_in])} take the rows of "
                  f"{listing([pin for _, pin in stand_in])}")

    # Function
    takes = f"takes S while {enable} is {open_level}"
    if "select" in roles:
        events = [[f"{clock} rises, {roles['select']} low", roles["data"], takes],
                  [f"{clock} rises, {roles['select']} high", roles["scan"], takes]]
    else:
        events = [[f"{clock} rises", roles["data"], takes]]
    events += [[f"{enable} {shut_level}", f"shifts on each rising {clock}",
                "holds for at most the scan-hold time of Section 7"],
               [f"{enable} {release}", "unchanged", "takes S without a clock edge"]]
    followers = {state: [pin for pin in order if states.get(pin) == state] for state in ("S", "L")}
    header = [f"{state} ({', '.join(followers[state])})" if followers[state] else state for state in ("S", "L")]
    function_rows = [["Event", *header], *events]

    # Pins
    capacitance = first.capacitance
    pin_rows = [["Pin", "Direction", "Description", f"Capacitance at {corners[0]} (fF)"]]
    for pin, direction, description in pins:
        load = shown(capacitance[pin] * FF_PER_PF, 2) if pin in capacitance else ""
        pin_rows.append([pin, direction, description, load])

    # Sizes
    size_rows = [["Cell", "Width (um)", "Height (um)", "Area (um2)"]]
    for cell in cells:
        width, height = cell.size
        size_rows.append([cell.name, shown(width, 3), shown(height, 3), shown(width * height, 2)])

    # Delays
    arcs = [(output, clock, "rising_edge") for output in order if output in states]
    arcs += [(output, enable, flipflop.release) for output in followers["L"]]
    delay_rows = [["Arc", "Output edge", "Load (fF)"] + columns]
    for output, related, _ in arcs:
        for edge in DELAY_EDGES:
            for load in LOADS:
                delay_rows.append([f"{related} to {output}", edge.split("_")[1], shown(load * FF_PER_PF, 1)]
                                  + clocked_row(cells, corners, ("delay", output, related, edge, load)))

    # Constraints
    keys = [(kind, pin, edge, reading) for pin in order for kind in CONSTRAINT_KINDS
            for edge in CONSTRAINT_EDGES for reading in READINGS]
    keys += [("min_pulse_width", clock, edge, reading) for edge in CONSTRAINT_EDGES for reading in READINGS]
    present = [key for key in keys if any(key in figures.times for figures in ours.figures.values())
               or any(kit_key(key, ours.figures[corner], cell.figures[corner]) in cell.figures[corner].times
                      for cell in kits for corner in corners)]
    constraint_rows = [["Constraint", "Edge", "Reading"] + columns]
    for key in present:
        kind, pin, edge, reading = key
        if kind == "min_pulse_width":
            name, level = f"Pulse width of {pin}", f"{pin} {WIDTH_LEVELS[edge]}"
        else:
            name, level = CONSTRAINT_NAMES[kind].format(pin=pin, clock=clock), f"{pin} {edge.split('_')[0]}"
        constraint_rows.append([name, level, READINGS[reading]] + clocked_row(cells, corners, key))

    # Leakage
    leakage_rows = [["Cell"] + [f"{corner} (pW)" for corner in corners]]
    for cell in cells:
        leakage_rows.append([cell.name] + [shown(cell.figures[corner].leakage, 1) for corner in corners])

    # Scan hold
    microseconds, run = scanhold
    scanhold_rows = [["Cell", "Scan-hold time (us)", "Run"], [ours.name, shown(microseconds, 3), run]]

    # Sources
    our_libs = listing([f"{path} ({corner})" for corner, path in sources["ours"]])
    kit_libs = listing([path for _, path in sources["kit"]])

    lines = [
        f".. Generated by {GENERATOR}. Do not edit this page, since the next run",
        "   writes it again from the files named in Section 8.",
        "",
        *title(f"{ours.name} datasheet", "=", over=True),
        f'The cell table gives {ours.name} the function "{function}". Its Liberty models the scan state S '
        f'as a flip-flop on the rising edge of {clock} with next state "{first.next_state}", and the held '
        f"bit L as a latch that takes S while {enable} is {open_level}. {intro}.",
        "",
        *title("1 Function", "="),
        "The table below gives the state after each event. The outputs named in the header follow S and L.",
        "",
        *list_table((30, 30, 40), function_rows),
        f'The inputs are legal while "{legal}" holds. The Verilog model stores X on a rising {clock} '
        f"while the rule is broken and drives X on every output until it holds again.",
        "",
        *title("2 Pins", "="),
        f"The pins of {ours.name} are listed below with the capacitance of each input at {corners[0]}.",
        "",
        *list_table((8, 10, 50, 20), pin_rows),
        *title("3 Size", "="),
        "Width and height are the SIZE of each cell in its LEF, and the area is their product.",
        "",
        *list_table((30, 20, 20, 20), size_rows),
        *title("4 Delays", "="),
        f"Delays are read at an input slew of {shown(DELAY_SLEW * PS_PER_NS, 1)} ps and at loads "
        f"of {listing([shown(load * FF_PER_PF, 1) + ' fF' for load in LOADS])}, which are grid points "
        f"of every cell's tables.",
        "",
        *list_table([12, 8, 8] + [10] * len(columns), delay_rows),
        *title("5 Timing constraints", "="),
        f"Setup and hold of each input and the pulse width of {clock} are read at a slew of "
        f"{shown(DATA_SLEW * PS_PER_NS, 1)} ps on the constrained pin and of {shown(ENABLE_SLEW * PS_PER_NS, 1)} ps "
        f"on {clock}, and each is also given as the largest value of its table, which is the one a timer may use.",
        "",
        *list_table([14, 10, 14] + [10] * len(columns), constraint_rows),
        *title("6 Leakage", "="),
        "Leakage is the cell_leakage_power of each cell in its Liberty. It is the settled figure of a state held "
        "long enough for PDH and NDH to stop moving, and for some microseconds after a write the cell draws more "
        "than that, which neither the leakage nor the internal energy includes.",
        "",
        *list_table([30] + [20] * len(corners), leakage_rows),
        *title("7 Scan hold", "="),
        f"With {enable} {shut_level}, L and {listing(followers['L'])} hold while S shifts, for at most the "
        f"scan-hold time, which is the longest time for which {enable} may stay {shut_level}. It is how long "
        f"{enable} can stay {shut_level} with the clock stopped and S opposite to L before PDH, NDH, DH or Q "
        f"moves 20 % of VDD toward the opposite level, measured on slow devices at 125 C. With {clock} running "
        f"Q is lost sooner, and it was seen failing at tt and at ss within 10 us with {clock} at 10 MHz. Fast "
        "devices, which leak more, hold it for less. The table names the run that measured it.",
        "",
        *list_table((20, 20, 60), scanhold_rows),
        *title("8 Sources", "="),
        f"The figures of {ours.name} come from Liberty file {our_libs}, {OUR_RUN}. Its function and pins "
        f"come from {sources['table']} and its size from {sources['lef']}. The figures of {kit_names} come "
        f"from the kit's Liberty {kit_libs} and its LEF {sources['kit_lef']}.",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------
def table_pins(path, cell, signals, latch, capacitance, lib):
    """[(pin, direction, description)] in the order of the cell table."""
    try:
        entry = read_entry(path, cell)
    except TableError as error:
        raise DatasheetError(str(error)) from None
    roles = {latch.data: "Data input", latch.enable: "Gate, the latch is transparent while it is high",
             latch.output: "Data output"}
    directions = dict(signals)

    pins = []
    for pin in entry["pins"]:
        use = entry["use"][pin]
        if use in SUPPLY_USES:
            pins.append((pin, entry["direction"][pin], SUPPLIES[use]))
            continue
        if pin not in roles:
            raise DatasheetError(f"{lib}: pin {pin} of {cell} is none of the data input, enable "
                                 f"and output of its latch, so the datasheet cannot describe it")
        if directions[pin] == "input" and pin not in capacitance:
            raise DatasheetError(f"{lib}: {cell} has no input pin {pin}")
        pins.append((pin, directions[pin], roles[pin]))
    return pins


def flipflop_pins(path, cell, signals):
    """[(pin, direction, description)] of a flip-flop in the order of the cell table."""
    entry = table_entry(path, cell)
    descriptions = entry.get("description", FLIPFLOP_PINS)
    where = f"[{cell}] in {path}" if "description" in entry else "the flip-flops' pin descriptions"
    if not isinstance(descriptions, dict):
        raise DatasheetError(f"{where}: description must be a table keyed by pin")
    directions = dict(signals)

    pins = []
    for pin in entry["pins"]:
        use = entry["use"][pin]
        if use in SUPPLY_USES:
            pins.append((pin, entry["direction"][pin], SUPPLIES[use]))
            continue
        description = descriptions.get(pin)
        if not isinstance(description, str) or not description:
            raise DatasheetError(f"{where}: pin {pin} of {cell} has no description for the page")
        pins.append((pin, directions[pin], description))
    return pins


def flipflop_datasheet(args, corners, function, signals, library):
    if args.scanhold_us is None or not args.scanhold_run:
        raise DatasheetError(f"{args.cell} is a flip-flop, and its page needs --scanhold-us and --scanhold-run "
                             f"for the scan-hold time and the run that measured it")
    if len(set(args.kit_cell)) != len(args.kit_cell):
        raise DatasheetError(f"--kit-cell names a cell twice ({', '.join(args.kit_cell)})")

    # Our cell
    our_figures = {corner: read_clocked(library(path), path, args.cell, True) for corner, path in args.lib}
    first = our_figures[corners[0]]
    for corner, path in args.lib[1:]:
        if our_figures[corner].flipflop != first.flipflop:
            raise DatasheetError(f"{path}: {args.cell} differs in function from {args.lib[0][1]}")
    cell = find_cell(library(args.lib[0][1]), args.cell, args.lib[0][1])
    found = sorted((pin.args[0], pin.simple.get("direction", "")) for pin in cell.children("pin"))
    if found != sorted(signals):
        raise DatasheetError(f"{args.lib[0][1]}: the pins of {args.cell} ({', '.join(' '.join(pin) for pin in found)}) "
                             f"are not the signal pins of {args.table} "
                             f"({', '.join(' '.join(pin) for pin in signals)})")
    ours = Cell(args.cell, read_size(args.lef, args.cell), our_figures)

    # Kit cells
    kit_paths = dict(args.kit_lib)
    kits = []
    for name in args.kit_cell:
        figures = {corner: read_clocked(library(kit_paths[corner]), kit_paths[corner], name, False)
                   for corner in corners}
        kits.append(Cell(name, read_size(args.kit_lef, name), figures))

    # The rule is checked as the Verilog writer reads it and shown as written.
    read_legal(args.table, args.cell, [pin for pin, direction in signals if direction == "input"])
    legal = table_entry(args.table, args.cell).get("legal", FLIPFLOP_LEGAL)
    sources = {
        "ours":    [(corner, shown_path(path)) for corner, path in args.lib],
        "kit":     [(corner, Path(kit_paths[corner]).stem) for corner in corners],
        "table":   shown_path(args.table),
        "lef":     shown_path(args.lef),
        "kit_lef": Path(args.kit_lef).name,
    }
    pins = flipflop_pins(args.table, args.cell, signals)
    return flipflop_page(ours, kits, corners, function, legal, pins, sources, (args.scanhold_us, args.scanhold_run))


def datasheet(args):
    corners = [corner for corner, _ in args.lib]
    for option, libs in (("--lib", args.lib), ("--kit-lib", args.kit_lib)):
        named = [corner for corner, _ in libs]
        if len(set(named)) != len(named):
            raise DatasheetError(f"{option} names a corner twice ({', '.join(named)})")
    if sorted(corner for corner, _ in args.kit_lib) != sorted(corners):
        raise DatasheetError(f"the kit's corners ({', '.join(corner for corner, _ in args.kit_lib)}) "
                             f"are not those of the cell ({', '.join(corners)})")

    function, signals = read_cell_table(args.table, args.cell)

    # Each file is read once, since a kit library takes half a second.
    libraries = {}

    def library(path):
        if path not in libraries:
            libraries[path] = read_liberty(path)
        return libraries[path]

    if find_cell(library(args.lib[0][1]), args.cell, args.lib[0][1]).children("ff"):
        return flipflop_datasheet(args, corners, function, signals, library)
    if len(args.kit_cell) != 1:
        raise DatasheetError(f"{args.cell} is a latch, and its page stands beside one kit cell, "
                             f"not {len(args.kit_cell)}")
    if args.scanhold_us is not None or args.scanhold_run is not None:
        raise DatasheetError(f"{args.cell} is a latch, and the scan-hold time belongs to flip-flops")

    kit_cell = args.kit_cell[0]
    kit_paths = dict(args.kit_lib)
    our_figures = {corner: read_figures(path, args.cell) for corner, path in args.lib}
    kit_figures = {corner: read_figures(kit_paths[corner], kit_cell) for corner in corners}
    ours = Cell(args.cell, read_size(args.lef, args.cell), our_figures)
    kit = Cell(kit_cell, read_size(args.kit_lef, kit_cell), kit_figures)

    first = our_figures[corners[0]]
    pins = table_pins(args.table, args.cell, signals, first.latch, first.capacitance, args.lib[0][1])

    sources = {
        "ours":    [(corner, shown_path(path)) for corner, path in args.lib],
        "kit":     [(corner, Path(kit_paths[corner]).stem) for corner in corners],
        "table":   shown_path(args.table),
        "lef":     shown_path(args.lef),
        "kit_lef": Path(args.kit_lef).name,
    }
    return page_text(ours, kit, corners, function, pins, sources)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def corner_file(text):
    corner, mark, path = text.partition("=")
    if not mark or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FILE")
    return corner, path


def scanhold_time(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of microseconds") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number of microseconds")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet of a cell beside a kit cell.")
    parser.add_argument("--cell", required=True, help="name of the cell")
    parser.add_argument("--table", required=True, help="cell table (TOML) with function, pins and uses")
    parser.add_argument("--lib", type=corner_file, action="append", required=True,
                        help="CORNER=FILE, Liberty of the cell at one corner, the first giving the capacitance")
    parser.add_argument("--lef", required=True, help="LEF of the cell")
    parser.add_argument("--kit-cell", action="append", required=True,
                        help="kit cell to set beside it; a flip-flop may stand beside several")
    parser.add_argument("--kit-lib", type=corner_file, action="append", required=True,
                        help="CORNER=FILE, the kit's Liberty at each corner of --lib")
    parser.add_argument("--kit-lef", required=True, help="the kit's LEF holding the kit cell")
    parser.add_argument("--scanhold-us", type=scanhold_time,
                        help="scan-hold time of a flip-flop in us, as its bench reports it")
    parser.add_argument("--scanhold-run", help="the run that measured the scan-hold time, as the page names it")
    parser.add_argument("--out", required=True, help="page to write")
    args = parser.parse_args(argv)

    try:
        write_atomic(args.out, datasheet(args))
    except DatasheetError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
