# ------------------------------------------------------------------------
# verilog.py  Verilog model of a cell with timing from Liberty
# ------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cells.table import DIRECTIONS, SUPPLY_USES, TableError, read_entry  # noqa: E402,F401

WRITER = "char/verilog.py"

# Each delay and limit is read at the grid point nearest these.
SLEW = 0.1
LOAD = 0.02

TIME_UNIT = "1ns"
LOAD_UNIT = ("1", "pf")

SLEW_VARIABLES = {"input_net_transition", "constrained_pin_transition", "related_pin_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}


class WriterError(Exception):
    pass


# ------------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------------
@dataclass
class Group:
    kind: str
    args: list
    line: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.children(kind) if group.args == [name]]
        return found[0] if found else None


NAME   = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
WORD   = re.compile(r"[^\s,(){}\";]+")
BLANKS = re.compile(r"(?:\s+|\\\r?\n|/\*.*?\*/)+", re.S)


class LibertyParser:

    def __init__(self, text, path):
        self.text = text
        self.path = path
        self.at = 0
        self.counted = (0, 1)

    # Lines are counted on from the last position asked for, since a
    # recount from the start made a whole kit library take 14 s.
    def line_of(self, at):
        position, line = self.counted
        if at < position:
            position, line = 0, 1
        line += self.text.count("\n", position, at)
        self.counted = (at, line)
        return line

    def fail(self, message, at=None):
        at = self.at if at is None else at
        line = self.line_of(at)
        if not self.text[at:].strip():
            message = f"the file ends early, {message}"
        raise WriterError(f"{self.path}:{line}: {message}")

    def skip(self):
        blanks = BLANKS.match(self.text, self.at)
        if blanks:
            self.at = blanks.end()
        if self.text.startswith("/*", self.at):
            self.fail("comment is never closed")

    def peek(self):
        self.skip()
        return self.text[self.at:self.at + 1]

    def expect(self, mark, what):
        if self.peek() != mark:
            found = self.text[self.at:self.at + 20].split("\n")[0] or "the end of the file"
            self.fail(f"expected {mark!r} {what}, found {found!r}")
        self.at += 1

    def name(self):
        self.skip()
        match = NAME.match(self.text, self.at)
        if not match:
            found = self.text[self.at:self.at + 20].split("\n")[0] or "the end of the file"
            self.fail(f"expected a statement, found {found!r}")
        self.at = match.end()
        return match.group()

    def quoted(self):
        end = self.text.find('"', self.at + 1)
        if end < 0:
            self.fail("string is never closed")
        value = self.text[self.at + 1:end].replace("\\\r\n", "").replace("\\\n", "")
        self.at = end + 1
        return value

    def word(self, what):
        self.skip()
        if self.text.startswith('"', self.at):
            return self.quoted()
        match = WORD.match(self.text, self.at)
        if not match:
            self.fail(f"expected {what}")
        self.at = match.end()
        return match.group()

    def arguments(self):
        self.expect("(", "to open the arguments")
        args = []
        if self.peek() == ")":
            self.at += 1
            return args
        while True:
            args.append(self.word("an argument"))
            mark = self.peek()
            self.at += 1
            if mark == ")":
                return args
            if mark != ",":
                self.fail("expected ',' or ')' between arguments", self.at - 1)

    def simple_value(self):
        self.skip()
        if self.text.startswith('"', self.at):
            value = self.quoted()
        else:
            end = self.text.find(";", self.at)
            newline = self.text.find("\n", self.at)
            if end < 0 or 0 <= newline < end:
                self.fail("attribute has no ';' on its line")
            value = self.text[self.at:end].strip()
            self.at = end
        self.expect(";", "after the attribute")
        return value

    def statement(self, parent):
        self.skip()
        line = self.line_of(self.at)
        name = self.name()
        if self.peek() == ":":
            self.at += 1
            parent.simple[name] = self.simple_value()
            return
        if self.peek() != "(":
            self.fail(f"expected ':' or '(' after {name}")
        args = self.arguments()
        if self.peek() == "{":
            self.at += 1
            group = Group(name, args, line)
            self.body(group)
            parent.groups.append(group)
            return
        self.expect(";", f"after {name} (...)")
        parent.complex.setdefault(name, []).append(args)

    def body(self, group):
        while True:
            mark = self.peek()
            if mark == "}":
                self.at += 1
                return
            if not mark:
                self.fail(f"no '}}' closes {group.kind} ({', '.join(group.args)}) of line {group.line}")
            self.statement(group)

    def library(self):
        root = Group("", [], 0)
        self.statement(root)
        if self.peek():
            self.fail("text after the library group")
        if len(root.groups) != 1 or root.groups[0].kind != "library":
            self.fail("the file holds no library group", 0)
        return root.groups[0]


def read_liberty(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise WriterError(f"Liberty file {path} does not exist") from None
    except UnicodeDecodeError as error:
        raise WriterError(f"Liberty file {path} is not text ({error})") from None
    return LibertyParser(text, path).library()


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------
def numbers(text, where):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise WriterError(f"{where}: {text!r} is not a list of numbers") from None


def axis_target(variable, where):
    if variable in SLEW_VARIABLES:
        return SLEW
    if variable in LOAD_VARIABLES:
        return LOAD
    raise WriterError(f"{where}: table variable {variable!r} is not one the writer knows")


def nearest(points, target):
    """Index of the grid point nearest target; a tie goes to the lower index."""
    return min(range(len(points)), key=lambda index: (abs(points[index] - target), index))


def table_value(library, table, where):
    """The table's value at the grid point nearest SLEW and LOAD."""
    values = [numbers(row, where) for row in table.complex.get("values", [[]])[0]]
    if not values or not values[0]:
        raise WriterError(f"{where}: table has no values")
    if table.args == ["scalar"]:
        if len(values) != 1 or len(values[0]) != 1:
            raise WriterError(f"{where}: a scalar table holds more than one value")
        return values[0][0]

    template = library.child("lu_table_template", table.args[0]) if table.args else None
    if template is None:
        raise WriterError(f"{where}: template {', '.join(table.args) or '(none)'} is not in the library")
    if "index_3" in table.complex or "variable_3" in template.simple:
        raise WriterError(f"{where}: three-axis tables are not ones the writer knows")

    # Axes, each with the value it is read at
    axes = []
    for number in ("1", "2"):
        variable = template.simple.get(f"variable_{number}")
        if variable is None:
            break
        index = table.complex.get(f"index_{number}") or template.complex.get(f"index_{number}")
        if not index:
            raise WriterError(f"{where}: no index_{number} in the table or its template")
        axes.append((numbers(index[0][0], where), axis_target(variable, where)))

    rows = len(axes[0][0]) if len(axes) == 2 else 1
    columns = len(axes[-1][0]) if axes else 0
    if len(values) != rows or any(len(row) != columns for row in values):
        raise WriterError(f"{where}: values are not {rows} by {columns} as the index says")

    if len(axes) == 1:
        return values[0][nearest(*axes[0])]
    return values[nearest(*axes[0])][nearest(*axes[1])]


# ------------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------------
# Operators from the tightest: ' and !, then ^, then & (or * or a
# space), then | (or +).
FUNCTION_TOKENS   = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'^&*|+()]|\S")
PIN_NAME          = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
VERILOG_OPERATORS = {"and": "&", "or": "|", "xor": "^"}


class FunctionParser:

    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tokens = FUNCTION_TOKENS.findall(text)
        self.at = 0

    def fail(self, message):
        raise WriterError(f"{self.where}: function {self.text!r} {message}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else ""

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("is empty")
        tree = self.any_of()
        if self.peek():
            self.fail(f"has {self.peek()!r} where an operator or the end belongs")
        return tree

    def any_of(self):
        tree = self.all_of()
        while self.peek() in ("|", "+"):
            self.at += 1
            tree = ("or", tree, self.all_of())
        return tree

    def all_of(self):
        tree = self.either()
        while self.peek() in ("&", "*", "!", "(", "0", "1") or PIN_NAME.fullmatch(self.peek()):
            if self.peek() in ("&", "*"):
                self.at += 1
            tree = ("and", tree, self.either())
        return tree

    def either(self):
        tree = self.inverted()
        while self.peek() == "^":
            self.at += 1
            tree = ("xor", tree, self.inverted())
        return tree

    def inverted(self):
        if self.peek() == "!":
            self.at += 1
            return ("not", self.inverted())
        tree = self.operand()
        while self.peek() == "'":
            self.at += 1
            tree = ("not", tree)
        return tree

    def operand(self):
        token = self.take()
        if token == "(":
            tree = self.any_of()
            if self.take() != ")":
                self.fail("has a '(' that is never closed")
            return tree
        if token in ("0", "1"):
            return ("constant", token)
        if PIN_NAME.fullmatch(token):
            return ("pin", token)
        self.fail(f"has {token!r} where a pin belongs" if token else "ends where a pin belongs")


def read_function(text, where):
    """A Liberty function as a tree of ("pin", name), ("constant", "0" or "1"), ("not", tree) and
    (operator, tree, tree) for the operators and, or and xor."""
    return FunctionParser(text, where).parse()


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(branch) for branch in tree[1:] if isinstance(branch, tuple)))


def verilog_of(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = verilog_of(tree[1])
        return f"~{inner}" if tree[1][0] not in VERILOG_OPERATORS else f"~({inner})"

    # Verilog binds & before ^, the reverse of Liberty, so any mixed
    # operand is bracketed.
    sides = []
    for branch in tree[1:]:
        inner = verilog_of(branch)
        sides.append(f"({inner})" if branch[0] in VERILOG_OPERATORS and branch[0] != kind else inner)
    return f" {VERILOG_OPERATORS[kind]} ".join(sides)


def mux_roles(tree):
    """{"data": pin} of a plain next state, {"select", "scan", "data": pin} of a two-way scan
    multiplexer such as (SE & SCI) | (!SE & D), or None for any other function."""
    if tree[0] == "pin":
        return {"data": tree[1]}
    if tree[0] != "or" or tree[1][0] != "and" or tree[2][0] != "and":
        return None
    for chosen, other in ((tree[1], tree[2]), (tree[2], tree[1])):
        for select in chosen[1:]:
            if select[0] != "pin" or ("not", select) not in other[1:]:
                continue
            scan = [side for side in chosen[1:] if side != select]
            data = [side for side in other[1:] if side != ("not", select)]
            if len(scan) == len(data) == 1 and scan[0][0] == "pin" and data[0][0] == "pin":
                return {"select": select[1], "scan": scan[0][1], "data": data[0][1]}
    return None


# ------------------------------------------------------------------------
# Cell in Liberty
# ------------------------------------------------------------------------
@dataclass
class Latch:
    data: str
    enable: str
    output: str


def check_units(library, path):
    if library.simple.get("time_unit") != TIME_UNIT:
        raise WriterError(f"{path}: time_unit is {library.simple.get('time_unit')!r}, the writer takes {TIME_UNIT!r}")
    load = [tuple(item.strip().lower() for item in args) for args in library.complex.get("capacitive_load_unit", [])]
    if load != [LOAD_UNIT]:
        raise WriterError(f"{path}: capacitive_load_unit is not ({', '.join(LOAD_UNIT)})")


def find_cell(library, cell, path):
    found = library.child("cell", cell)
    if found is None:
        raise WriterError(f"{path}: cell {cell} is not in the library")
    return found


def read_latch(cell, name, path):
    """The cell's latch, when it is one the writer knows: a plain enable, no clear or preset."""
    if cell.children("ff") or cell.children("ff_bank") or cell.children("latch_bank"):
        raise WriterError(f"{path}: {name} is not a latch; only latches are known to the writer")
    latches = cell.children("latch")
    if len(latches) != 1:
        raise WriterError(f"{path}: {name} has no latch group")
    latch = latches[0]

    state = latch.args[0] if latch.args else ""
    extra = sorted(set(latch.simple) - {"data_in", "enable"})
    if extra:
        raise WriterError(f"{path}: the latch of {name} has {', '.join(extra)}, which the writer does not know")
    data = latch.simple.get("data_in", "")
    enable = latch.simple.get("enable", "")
    if not NAME.fullmatch(data) or not NAME.fullmatch(enable):
        raise WriterError(f"{path}: the latch of {name} needs a plain pin as data_in and as enable, "
                          f"found {data!r} and {enable!r}")

    outputs = [pin for pin in cell.children("pin") if pin.simple.get("direction") == "output"]
    if len(outputs) != 1 or outputs[0].simple.get("function") != state:
        raise WriterError(f"{path}: {name} needs one output whose function is {state!r}")
    return Latch(data, enable, outputs[0].args[0])


# The low pulse of the enable is optional in Liberty.
OPTIONAL = {"min_pulse_width": ("fall_constraint",)}


def known_arcs(latch):
    """{(pin, related pin, timing_type, timing_sense): tables the model needs}"""
    return {
        (latch.output, latch.data, "combinational", "positive_unate"): ("cell_rise", "cell_fall"),
        (latch.output, latch.enable, "rising_edge", "non_unate"):      ("cell_rise", "cell_fall"),
        (latch.data, latch.enable, "setup_falling", None):             ("rise_constraint", "fall_constraint"),
        (latch.data, latch.enable, "hold_falling", None):              ("rise_constraint", "fall_constraint"),
        (latch.enable, latch.enable, "min_pulse_width", None):         ("rise_constraint",),
    }


def read_arcs(library, cell, latch, name, path):
    """{(pin, related pin, timing_type, table name): value} of every known arc."""
    known = known_arcs(latch)
    found = {}
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            where = f"{path}:{timing.line}"
            kind = timing.simple.get("timing_type", "combinational")
            related = timing.simple.get("related_pin", "")
            arc = (pin.args[0], related, kind, timing.simple.get("timing_sense"))
            if arc not in known or "when" in timing.simple:
                raise WriterError(f"{where}: {name} has an arc the writer does not know: {kind} from "
                                  f"{related or '(no pin)'} to {pin.args[0]}, sense "
                                  f"{arc[3] or '(none)'}{', conditional' if 'when' in timing.simple else ''}")
            if any(key[:3] == arc[:3] for key in found):
                raise WriterError(f"{where}: {name} has the {kind} arc from {related} to {pin.args[0]} twice")

            for table in known[arc] + OPTIONAL.get(kind, ()):
                groups = timing.children(table)
                if not groups:
                    if table in known[arc]:
                        raise WriterError(f"{where}: the {kind} arc from {related} to {pin.args[0]} "
                                          f"of {name} has no {table} table")
                    continue
                found[arc[:3] + (table,)] = table_value(library, groups[0], f"{path}:{groups[0].line}")

    for arc in known:
        if not any(key[:3] == arc[:3] for key in found):
            raise WriterError(f"{path}: {name} has no {arc[2]} arc from {arc[1]} to {arc[0]}")
    return found


# ------------------------------------------------------------------------
# Flip-flop in Liberty
# ------------------------------------------------------------------------
@dataclass
class FlipFlop:
    clock: str
    state: str
    next_state: tuple
    held: str
    enable: str
    enable_low: bool
    outputs: tuple

    @property
    def release(self):
        """timing_type of the enable edge that lets L take S."""
        return "falling_edge" if self.enable_low else "rising_edge"


CONSTRAINT_KINDS  = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
DELAY_TABLES      = ("cell_rise", "cell_fall")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def input_pins(cell):
    return {pin.args[0] for pin in cell.children("pin") if pin.simple.get("direction") == "input"}


def read_flipflop(cell, name, path):
    """The cell's flip-flop S and the latch L that it feeds, when both are of the kind the writer knows."""
    flops = cell.children("ff")
    if len(flops) != 1 or cell.children("ff_bank") or cell.children("latch_bank"):
        raise WriterError(f"{path}: {name} needs exactly one ff group and no bank")
    flop = flops[0]
    where = f"{path}:{flop.line}"
    inputs = input_pins(cell)

    # Scan state S
    extra = sorted(set(flop.simple) - {"clocked_on", "next_state"})
    if extra:
        raise WriterError(f"{where}: the ff of {name} has {', '.join(extra)}, which the writer does not know")
    if len(flop.args) != 2:
        raise WriterError(f"{where}: the ff of {name} needs two state variables, found {len(flop.args)}")
    clock = flop.simple.get("clocked_on", "")
    if clock not in inputs:
        raise WriterError(f"{where}: the ff of {name} needs an input pin as clocked_on, found {clock!r}")
    next_state = read_function(flop.simple.get("next_state", ""), f"{where}: next_state of {name}")
    if stray := sorted(pins_of(next_state) - inputs):
        raise WriterError(f"{where}: next_state of {name} names {', '.join(stray)}, which is not an input")

    # Held bit L
    latches = cell.children("latch")
    if len(latches) != 1:
        raise WriterError(f"{path}: {name} needs one latch group beside its ff, for the bit that Q holds")
    latch = latches[0]
    where = f"{path}:{latch.line}"
    extra = sorted(set(latch.simple) - {"data_in", "enable"})
    if extra:
        raise WriterError(f"{where}: the latch of {name} has {', '.join(extra)}, which the writer does not know")
    if len(latch.args) != 2:
        raise WriterError(f"{where}: the latch of {name} needs two state variables, found {len(latch.args)}")
    if latch.simple.get("data_in") != flop.args[0]:
        raise WriterError(f"{where}: the latch of {name} must take data_in {flop.args[0]!r}, the state of its ff, "
                          f"found {latch.simple.get('data_in')!r}")
    enable = read_function(latch.simple.get("enable", ""), f"{where}: enable of {name}")
    enable_low = enable[0] == "not"
    if enable_low:
        enable = enable[1]
    if enable[0] != "pin" or enable[1] not in inputs or enable[1] == clock:
        raise WriterError(f"{where}: the latch of {name} needs an input other than {clock}, or its complement, "
                          f"as enable, found {latch.simple.get('enable')!r}")

    # Outputs
    states = {flop.args[0]: "S", latch.args[0]: "L"}
    outputs = []
    for pin in cell.children("pin"):
        if pin.simple.get("direction") != "output":
            continue
        function = pin.simple.get("function", "")
        if function not in states:
            raise WriterError(f"{path}:{pin.line}: output {pin.args[0]} of {name} has function {function!r}, "
                              f"expected {flop.args[0]!r} or {latch.args[0]!r}")
        outputs.append((pin.args[0], states[function]))
    if not any(state == "L" for _, state in outputs):
        raise WriterError(f"{path}: {name} has no output whose function is {latch.args[0]!r}")
    return FlipFlop(clock, flop.args[0], next_state, latch.args[0], enable[1], enable_low, tuple(sorted(outputs)))


def flipflop_delays(flipflop):
    """{(output, related pin, timing_type)} of every delay that a flip-flop must have."""
    delays = set()
    for output, state in flipflop.outputs:
        delays.add((output, flipflop.clock, "rising_edge"))
        if state == "L":
            delays.add((output, flipflop.enable, flipflop.release))
    return delays


def read_flipflop_arcs(library, cell, flipflop, name, path):
    """{(pin, related pin, timing_type, table name): value} of every arc of a flip-flop.

    Setup and hold are required only of the pins of the next state. Any
    other input may have them against either clock edge, and the clock
    and the enable may have a pulse width.
    """
    delays = flipflop_delays(flipflop)
    inputs = input_pins(cell) - {flipflop.clock}
    found = {}
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            where = f"{path}:{timing.line}"
            kind = timing.simple.get("timing_type", "combinational")
            related = timing.simple.get("related_pin", "")
            arc = (pin.args[0], related, kind)
            if arc in delays:
                tables, required = DELAY_TABLES, DELAY_TABLES
            elif kind in CONSTRAINT_KINDS and related == flipflop.clock and arc[0] in inputs:
                tables, required = CONSTRAINT_TABLES, ()
            elif kind == "min_pulse_width" and related == arc[0] and related in (flipflop.clock, flipflop.enable):
                tables, required = CONSTRAINT_TABLES, ()
            else:
                tables = None
            if tables is None or "when" in timing.simple:
                raise WriterError(f"{where}: {name} has an arc the writer does not know: {kind} from "
                                  f"{related or '(no pin)'} to {arc[0]}"
                                  f"{', conditional' if 'when' in timing.simple else ''}")
            if any(key[:3] == arc for key in found):
                raise WriterError(f"{where}: {name} has the {kind} arc from {related} to {arc[0]} twice")

            present = [table for table in tables if timing.children(table)]
            for table in required:
                if table not in present:
                    raise WriterError(f"{where}: the {kind} arc from {related} to {arc[0]} of {name} "
                                      f"has no {table} table")
            if not present:
                raise WriterError(f"{where}: the {kind} arc from {related} to {arc[0]} of {name} has no "
                                  f"{' or '.join(tables)} table")
            for table in present:
                group = timing.children(table)[0]
                found[arc + (table,)] = table_value(library, group, f"{path}:{group.line}")

    # Required arcs
    for arc in sorted(delays):
        if not any(key[:3] == arc for key in found):
            raise WriterError(f"{path}: {name} has no {arc[2]} arc from {arc[1]} to {arc[0]}")
    for pin in sorted(pins_of(flipflop.next_state)):
        for kind in ("setup_rising", "hold_rising"):
            arc = (pin, flipflop.clock, kind)
            if not any(key[:3] == arc for key in found):
                raise WriterError(f"{path}: {name} has no {kind} arc from {flipflop.clock} to {pin}")
            for table in CONSTRAINT_TABLES:
                if arc + (table,) not in found:
                    raise WriterError(f"{path}: the {kind} arc from {flipflop.clock} to {pin} of {name} "
                                      f"has no {table} table")
    return found


def read_cell(path, name):
    """(latch or flip-flop, {arc table: value}, [(pin, direction)]) of one cell in one library."""
    library = read_liberty(path)
    check_units(library, path)
    cell = find_cell(library, name, path)
    for pin in cell.children("pin"):
        if len(pin.args) != 1:
            raise WriterError(f"{path}:{pin.line}: {name} has a pin group with {len(pin.args)} names, not one")
    pins = sorted((pin.args[0], pin.simple.get("direction", "")) for pin in cell.children("pin"))
    if cell.children("ff"):
        flipflop = read_flipflop(cell, name, path)
        return flipflop, read_flipflop_arcs(library, cell, flipflop, name, path), pins
    latch = read_latch(cell, name, path)
    return latch, read_arcs(library, cell, latch, name, path), pins


# ------------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------------
def table_entry(path, cell):
    try:
        return read_entry(path, cell)
    except TableError as error:
        raise WriterError(str(error)) from None


def read_table(path, cell):
    """(description, [(pin, direction)] of the signal pins in table order)."""
    entry = table_entry(path, cell)
    description = entry.get("function")
    if not isinstance(description, str) or not description:
        raise WriterError(f"[{cell}] in {path} has no function to describe it")
    signals = [(pin, entry["direction"][pin]) for pin in entry["pins"] if entry["use"][pin] not in SUPPLY_USES]
    return description, signals


# The cell table gives no legal rule of its own yet, so every flip-flop
# takes the rule of the pins they share unless its entry has one.
FLIPFLOP_LEGAL = "(SE ^ SEB) & !(SCI_PDH ^ SCI_NDH)"


def read_legal(path, cell, inputs):
    """The rule, as a function tree, that the inputs of a flip-flop must keep."""
    entry = table_entry(path, cell)
    text = entry.get("legal", FLIPFLOP_LEGAL)
    where = f"[{cell}] in {path}: legal" if "legal" in entry else f"the flip-flops' legal rule for [{cell}]"
    if not isinstance(text, str):
        raise WriterError(f"{where} is not a string")
    tree = read_function(text, where)
    if stray := sorted(pins_of(tree) - set(inputs)):
        raise WriterError(f"{where} names {', '.join(stray)}, which is not an input of {cell}")
    return tree


def check_kind(path, cell, model):
    kind = table_entry(path, cell).get("kind")
    found = "flipflop" if isinstance(model, FlipFlop) else "latch"
    if kind is not None and kind != found:
        raise WriterError(f"[{cell}] in {path} has kind {kind!r}, but its Liberty describes a {found}")


# ------------------------------------------------------------------------
# Verilog text
# ------------------------------------------------------------------------
def triple(values):
    """least:first:greatest of one value over the libraries."""
    return ":".join(repr(value) for value in (min(values), values[0], max(values)))


def header(cell, description, signals, libs):
    """Lines from the banner to the port declarations."""
    declarations = [f"\t{direction} {', '.join(pin for pin, way in signals if way == direction)};"
                    for direction in DIRECTIONS if any(way == direction for _, way in signals)]

    # The kit's models use 10 ps; 1 ps keeps the third decimal of a
    # delay in ns.
    sources = " and ".join(str(lib) for lib in libs)
    return [
        f"// Generated by {WRITER} from {sources}.",
        "// Do not edit; write it again from the Liberty instead.",
        "// " + "-" * 72,
        f"// {cell}.v  {description}",
        "// " + "-" * 72,
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        f"module {cell} ({', '.join(pin for pin, _ in signals)});",
        "",
        *declarations,
        "",
    ]


def model_text(cell, description, signals, latch, arcs, libs):
    def limit(pin, related, kind, table):
        return triple([found[(pin, related, kind, table)] for found in arcs])

    out, data, enable = latch.output, latch.data, latch.enable

    # Paths and checks
    delay = {related: f"({limit(out, related, kind, 'cell_rise')}, {limit(out, related, kind, 'cell_fall')})"
             for related, kind in ((data, "combinational"), (enable, "rising_edge"))}
    checks = []
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        setup = limit(data, enable, "setup_falling", table)
        hold = limit(data, enable, "hold_falling", table)
        checks.append(f"\t\t$setuphold (negedge {enable}, {edge} {data}, {setup}, {hold}, notifier);")
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        if (enable, enable, "min_pulse_width", table) in arcs[0]:
            checks.append(f"\t\t$width ({edge} {enable}, {limit(enable, enable, 'min_pulse_width', table)}, 0, notifier);")

    lines = [
        *header(cell, description, signals, libs),
        "\t// Function",
        "\treg int_state_L;",
        "\treg notifier;",
        "",
        f"\t// An unknown {enable} keeps the stored bit only where {data} agrees with it,",
        "\t// as the kit's latch primitive does.",
        f"\talways @({data} or {enable})",
        f"\t\tcase ({enable})",
        f"\t\t\t1'b1:    int_state_L = {data};",
        "\t\t\t1'b0:    ;",
        f"\t\t\tdefault: if (int_state_L !== {data}) int_state_L = 1'bx;",
        "\t\tendcase",
        "",
        "\t// A timing violation leaves the stored bit unknown.",
        "\talways @(notifier)",
        "\t\tint_state_L = 1'bx;",
        "",
        f"\tbuf ({out}, int_state_L);",
        "",
        "\t// Timing",
        f"\t// (least:first:greatest) over the Liberty files, at the grid point nearest {SLEW} ns slew and {LOAD} pF",
        "\tspecify",
        f"\t\t({data} => {out}) = {delay[data]};",
        f"\t\t(posedge {enable} => ({out} : {data})) = {delay[enable]};",
        *checks,
        "\tendspecify",
        "",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def flipflop_text(cell, description, signals, flipflop, legal, arcs, libs):
    def limit(pin, related, kind, table):
        return triple([found[(pin, related, kind, table)] for found in arcs])

    clock, enable = flipflop.clock, flipflop.enable
    order = [pin for pin, _ in signals]
    roles = dict(flipflop.outputs)
    outputs = [pin for pin in order if pin in roles]
    open_level, open_edge = ("low", "negedge") if flipflop.enable_low else ("high", "posedge")
    opens = f"~{enable}" if flipflop.enable_low else enable

    # Paths
    paths = []
    for output in outputs:
        rise, fall = (limit(output, clock, "rising_edge", table) for table in DELAY_TABLES)
        paths.append(f"\t\t(posedge {clock} => ({output} : int_next)) = ({rise}, {fall});")
    for output in (pin for pin in outputs if roles[pin] == "L"):
        rise, fall = (limit(output, enable, flipflop.release, table) for table in DELAY_TABLES)
        paths.append(f"\t\t({open_edge} {enable} => ({output} : int_state_S)) = ({rise}, {fall});")

    # Checks
    found = arcs[0]
    checks = []
    for pin in order:
        guard = "notifier_L" if pin == enable else "notifier"
        for reference, setup_kind, hold_kind in ((f"posedge {clock}", "setup_rising", "hold_rising"),
                                                 (f"negedge {clock}", "setup_falling", "hold_falling")):
            for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                setup = (pin, clock, setup_kind, table) in found
                hold = (pin, clock, hold_kind, table) in found
                if setup and hold:
                    checks.append(f"\t\t$setuphold ({reference}, {edge} {pin}, {limit(pin, clock, setup_kind, table)}, "
                                  f"{limit(pin, clock, hold_kind, table)}, {guard});")
                elif setup:
                    checks.append(f"\t\t$setup ({edge} {pin}, {reference}, {limit(pin, clock, setup_kind, table)}, "
                                  f"{guard});")
                elif hold:
                    checks.append(f"\t\t$hold ({reference}, {edge} {pin}, {limit(pin, clock, hold_kind, table)}, "
                                  f"{guard});")
    for pin, guard in ((clock, "notifier"), (enable, "notifier_L")):
        for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            if (pin, pin, "min_pulse_width", table) in found:
                checks.append(f"\t\t$width ({edge} {pin}, {limit(pin, pin, 'min_pulse_width', table)}, 0, {guard});")
    guards_held = any(line.endswith("notifier_L);") for line in checks)

    lines = [
        *header(cell, description, signals, libs),
        "\t// Function",
        "\treg int_state_S, int_state_L;",
        "\treg notifier, notifier_L;" if guards_held else "\treg notifier;",
        "\twire int_legal, int_next, int_out_S, int_out_L;",
        "",
        f"\t// Inputs that break the legal rule are stored as X by a rising {clock}",
        "\t// and show as X on every output while they last.",
        f"\tassign int_legal = {verilog_of(legal)};",
        f"\tassign int_next  = int_legal ? ({verilog_of(flipflop.next_state)}) : 1'bx;",
        "\tassign int_out_S = int_legal ? int_state_S : 1'bx;",
        "\tassign int_out_L = int_legal ? int_state_L : 1'bx;",
        "",
        f"\t// A rise to an unknown {clock} keeps S only where the next state agrees",
        "\t// with it.",
        f"\talways @(posedge {clock})",
        f"\t\tcase ({clock})",
        "\t\t\t1'b1:    int_state_S = int_next;",
        "\t\t\tdefault: if (int_state_S !== int_next) int_state_S = 1'bx;",
        "\t\tendcase",
        "",
        f"\t// L takes S while {enable} is {open_level}, at either level of {clock}",
        f"\talways @(int_state_S or {enable})",
        f"\t\tcase ({opens})",
        "\t\t\t1'b1:    int_state_L = int_state_S;",
        "\t\t\t1'b0:    ;",
        "\t\t\tdefault: if (int_state_L !== int_state_S) int_state_L = 1'bx;",
        "\t\tendcase",
        "",
        "\t// A timing violation leaves the bit it guards unknown.",
        "\talways @(notifier)",
        "\t\tint_state_S = 1'bx;",
        *(["\talways @(notifier_L)", "\t\tint_state_L = 1'bx;"] if guards_held else []),
        "",
        *(f"\tbuf ({output}, int_out_{roles[output]});" for output in outputs),
        "",
        "\t// Timing",
        f"\t// (least:first:greatest) over the Liberty files, at the grid point nearest {SLEW} ns slew and {LOAD} pF",
        "\tspecify",
        *paths,
        *checks,
        "\tendspecify",
        "",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def cell_model(libs, cell, table_path):
    description, signals = read_table(table_path, cell)
    read = [read_cell(path, cell) for path in libs]

    model, _, pins = read[0]
    for path, (other, _, other_pins) in zip(libs[1:], read[1:]):
        if other != model or other_pins != pins:
            what = "latch" if isinstance(model, Latch) else "function"
            raise WriterError(f"{path}: {cell} differs in pins or {what} from {libs[0]}")
    if sorted(signals) != pins:
        raise WriterError(f"{libs[0]}: the pins of {cell} ({', '.join(' '.join(pin) for pin in pins)}) "
                          f"are not the signal pins of {table_path} ({', '.join(' '.join(pin) for pin in signals)})")
    check_kind(table_path, cell, model)

    arcs = [found for _, found, _ in read]
    for path, found in zip(libs[1:], arcs[1:]):
        if set(found) != set(arcs[0]):
            raise WriterError(f"{path}: the tables of {cell} are not those of {libs[0]}")
    if isinstance(model, Latch):
        return model_text(cell, description, signals, model, arcs, libs)
    legal = read_legal(table_path, cell, [pin for pin, direction in signals if direction == "input"])
    return flipflop_text(cell, description, signals, model, legal, arcs, libs)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def write_atomic(path, text):
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise WriterError(f"cannot write {path} ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Verilog model of a cell with its timing from Liberty.")
    parser.add_argument("--lib", action="append", required=True,
                        help="Liberty file; give the typical one first, and any other corners after it")
    parser.add_argument("--cell", required=True, help="name of the cell")
    parser.add_argument("--table", required=True, help="cell table (TOML) with pins, directions and uses")
    parser.add_argument("--out", required=True, help="Verilog file to write")
    args = parser.parse_args(argv)

    try:
        write_atomic(args.out, cell_model(args.lib, args.cell, args.table))
    except WriterError as error:
        print(f"verilog.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
