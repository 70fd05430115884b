# ------------------------------------------------------------------------
# sticks.py  Stick-file compiler for the double-height cells
# ------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

import library
from rules import (CELL_HEIGHT, LAYERS, NMOS_BOTTOM, PMOS_TOP,
                   ROW_HEIGHT, SITE_WIDTH, TAP_HEIGHT, dbu, rule, snap)


class StickError(Exception):
    pass


# ------------------------------------------------------------------------
# Parsed cell
# ------------------------------------------------------------------------

@dataclass
class Stack:
    name: str
    kind: str
    half: str
    x: float
    y: float
    width: float
    length: float
    nets: list
    gates: list
    contacted: list
    extra: list
    geometry: dict
    line: int


@dataclass
class Cell:
    name: str = ""
    sites: int = 0
    crossings: list = field(default_factory=list)
    nets: set = field(default_factory=set)
    stacks: dict = field(default_factory=dict)
    poly: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    metal: list = field(default_factory=list)
    pins: list = field(default_factory=list)


NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)$")
REFERENCE = re.compile(r"^([A-Za-z_]\w*)\.(g\d+|d\d+|left|right|top|bottom)([+-](\d+(\.\d*)?|\.\d+))?$")
REGION = re.compile(r"^(~?)([A-Za-z_]\w*)(\+(\d+(\.\d*)?|\.\d+))?$")


# ------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------

class Parser:

    def __init__(self, text, source):
        self.text = text
        self.source = source
        self.cell = Cell()
        self.line = 0

    def fail(self, message):
        raise StickError(f"{self.source}:{self.line}: {message}")

    def parse(self):
        handlers = {
            "cell": self.on_cell, "sites": self.on_sites, "cross": self.on_cross,
            "nets": self.on_nets, "stack": self.on_stack, "poly": self.on_poly,
            "gcon": self.on_gcon, "m1": self.on_metal, "pin": self.on_pin,
        }
        for self.line, raw in enumerate(self.text.splitlines(), start=1):
            words = raw.split("#", 1)[0].split()
            if not words:
                continue
            keyword, arguments = words[0], words[1:]
            if keyword not in handlers:
                self.fail(f"unknown keyword '{keyword}'")
            handlers[keyword](arguments)

        if not self.cell.name:
            self.line = 0
            self.fail("no cell line")
        if self.cell.sites <= 0:
            self.line = 0
            self.fail("no sites line")
        return self.cell

    # values

    def number(self, word):
        if not NUMBER.match(word):
            self.fail(f"'{word}' is not a number")
        return float(word)

    def value(self, word):
        if NUMBER.match(word):
            return float(word)
        match = REFERENCE.match(word)
        if not match:
            self.fail(f"'{word}' is neither a number nor a stack reference")
        name, part, offset = match.group(1), match.group(2), match.group(3)
        if name not in self.cell.stacks:
            self.fail(f"reference to unknown stack '{name}'")
        stack = self.cell.stacks[name]
        geometry = stack.geometry
        if part[0] in "gd":
            index = int(part[1:])
            if part[0] == "g":
                if not 1 <= index <= len(geometry["gates"]):
                    self.fail(f"stack '{name}' has no gate {index}")
                base = stack.x + geometry["gates"][index - 1]
            else:
                if not 0 <= index < len(geometry["regions"]):
                    self.fail(f"stack '{name}' has no diffusion region {index}")
                base = stack.x + geometry["centres"][index]
        elif part == "left":
            base = stack.x
        elif part == "right":
            base = stack.x + geometry["length"]
        elif part == "bottom":
            base = stack.y
        else:
            base = stack.y + stack.width
        return snap(base + (float(offset) if offset else 0.0))

    def point(self, word):
        parts = word.split(",")
        if len(parts) != 2:
            self.fail(f"'{word}' is not a point x,y")
        return (self.value(parts[0]), self.value(parts[1]))

    def net(self, word):
        if word not in self.cell.nets:
            self.fail(f"unknown net '{word}'")
        return word

    def options(self, arguments, allowed):
        plain, found = [], {}
        for word in arguments:
            if "=" in word:
                key, text = word.split("=", 1)
                if key not in allowed:
                    self.fail(f"unknown option '{key}'")
                found[key] = self.value(text)
            else:
                plain.append(word)
        return plain, found

    def need_frame(self):
        if not self.cell.name or self.cell.sites <= 0:
            self.fail("cell and sites must come first")

    # keywords

    def on_cell(self, arguments):
        if len(arguments) != 1:
            self.fail("cell takes one name")
        self.cell.name = arguments[0]

    def on_sites(self, arguments):
        if len(arguments) != 1 or not arguments[0].isdigit() or int(arguments[0]) < 1:
            self.fail("sites takes one whole number")
        self.cell.sites = int(arguments[0])

    def on_cross(self, arguments):
        self.need_frame()
        for word in arguments:
            if not word.isdigit():
                self.fail(f"crossing column '{word}' is not a site index")
            column = int(word)
            if column >= self.cell.sites:
                self.fail(f"crossing column {column} lies outside {self.cell.sites} sites")
            self.cell.crossings.append(column)
        self.cell.crossings.sort()

    def on_nets(self, arguments):
        if not arguments:
            self.fail("nets needs at least one name")
        for word in arguments:
            if not re.match(r"^[A-Za-z_]\w*$", word):
                self.fail(f"'{word}' is not a net name")
            self.cell.nets.add(word)

    def on_stack(self, arguments):
        self.need_frame()
        plain, found = self.options(arguments, {"y", "l"})
        if len(plain) < 8:
            self.fail("stack needs a name, type, half, x, width and at least one gate")
        name, kind, half = plain[0], plain[1], plain[2]
        if name in self.cell.stacks:
            self.fail(f"stack '{name}' is defined twice")
        if kind not in ("nmos", "pmos"):
            self.fail(f"stack type '{kind}' is neither nmos nor pmos")
        if half not in ("lower", "upper"):
            self.fail(f"half '{half}' is neither lower nor upper")
        x = self.value(plain[3])
        width = self.number(plain[4])
        sequence = plain[5:]
        if len(sequence) % 2 == 0:
            self.fail("a stack alternates diffusion and gate nets, starting and ending on diffusion")

        nets, contacted, extra, gates = [], [], [], []
        for index, word in enumerate(sequence):
            if index % 2:
                gates.append(self.net(word))
                continue
            match = REGION.match(word)
            if not match:
                self.fail(f"'{word}' is not a diffusion region")
            contacted.append(match.group(1) != "~")
            nets.append(self.net(match.group(2)))
            extra.append(float(match.group(4)) if match.group(4) else 0.0)

        length = found.get("l", rule("Gat_a"))
        geometry = library.stack_geometry(width, length, contacted, extra)
        if "y" in found:
            y = found["y"]
        else:
            y = default_y(kind, half, width)
        stack = Stack(name, kind, half, x, y, width, length, nets, gates,
                      contacted, extra, geometry, self.line)
        self.check_stack(stack)
        self.cell.stacks[name] = stack

    def on_poly(self, arguments):
        self.need_frame()
        plain, found = self.options(arguments, {"w"})
        if len(plain) < 3:
            self.fail("poly needs a net and at least two points")
        net = self.net(plain[0])
        points = [self.point(word) for word in plain[1:]]
        width = found.get("w", rule("Gat_a"))
        self.check_poly(points, width)
        self.cell.poly.append((net, points, width, self.line))

    def on_gcon(self, arguments):
        self.need_frame()
        plain, found = self.options(arguments, {"mw", "mh"})
        if len(plain) != 2:
            self.fail("gcon needs a net and one point")
        net = self.net(plain[0])
        point = self.point(plain[1])
        self.check_poly([point, point], library.gate_contact_sizes()[1])
        metal = (found.get("mw", 0.0), found.get("mh", 0.0))
        for size in metal:
            if size and size < rule("Cnt_a"):
                self.fail(f"gate contact pad {size} is smaller than the contact")
        self.cell.contacts.append((net, point, metal, self.line))

    def on_metal(self, arguments):
        self.need_frame()
        plain, found = self.options(arguments, {"w"})
        if len(plain) < 3:
            self.fail("m1 needs a net and at least two points")
        net = self.net(plain[0])
        points = [self.point(word) for word in plain[1:]]
        width = found.get("w", rule("M1_a"))
        self.cell.metal.append((net, points, width, self.line))

    def on_pin(self, arguments):
        self.need_frame()
        if len(arguments) != 3:
            self.fail("pin needs a net and two corners")
        net = self.net(arguments[0])
        corners = [self.point(word) for word in arguments[1:]]
        self.cell.pins.append((net, corners, self.line))

    # poly across taps

    def tap_bands(self):
        clearance = rule("Gat_d")
        half = TAP_HEIGHT / 2
        return {
            "substrate": [(-half - clearance, half + clearance),
                          (CELL_HEIGHT - half - clearance, CELL_HEIGHT + half + clearance)],
            "well": [(ROW_HEIGHT - half - clearance, ROW_HEIGHT + half + clearance)],
        }

    def crossing_window(self, x1, x2):
        clearance = rule("Gat_d")
        for column in self.cell.crossings:
            low = column * SITE_WIDTH + clearance
            high = (column + 1) * SITE_WIDTH - clearance
            if x1 >= low - 1e-9 and x2 <= high + 1e-9:
                return True
        return False

    def check_poly(self, points, width):
        bands = self.tap_bands()
        for start, end in zip(points, points[1:]):
            x1, x2 = sorted((start[0], end[0]))
            y1, y2 = sorted((start[1], end[1]))
            x1, x2, y1, y2 = x1 - width / 2, x2 + width / 2, y1 - width / 2, y2 + width / 2
            for low, high in bands["substrate"]:
                if y2 > low and y1 < high:
                    self.fail(f"poly stick at x={start[0]:.3f} runs into the substrate tap")
            for low, high in bands["well"]:
                if y2 > low and y1 < high and not self.crossing_window(x1, x2):
                    self.fail(f"poly stick at x={start[0]:.3f} crosses the well tap "
                              f"outside a crossing column")

    def check_stack(self, stack):
        clearance = rule("Act_b")
        for name, bands in self.tap_bands().items():
            for low, high in bands:
                low, high = low + rule("Gat_d") - clearance, high - rule("Gat_d") + clearance
                if stack.y + stack.width > low and stack.y < high:
                    self.fail(f"stack '{stack.name}' runs into the {name} tap")
        overhang = rule("Gat_c")
        for centre in stack.geometry["gates"]:
            x = stack.x + centre
            self.check_poly([(x, stack.y - overhang + stack.length / 2),
                             (x, stack.y + stack.width + overhang - stack.length / 2)],
                            stack.length)


def default_y(kind, half, width):
    if half == "lower":
        return NMOS_BOTTOM if kind == "nmos" else snap(PMOS_TOP - width)
    if kind == "pmos":
        return snap(CELL_HEIGHT - PMOS_TOP)
    return snap(CELL_HEIGHT - NMOS_BOTTOM - width)


def parse(text, source="<sticks>"):
    return Parser(text, source).parse()


def parse_file(path):
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: no such stick file")
    return parse(path.read_text(), str(path))


# ------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------

def path_shape(points, width):
    return db.Path([db.Point(dbu(x), dbu(y)) for x, y in points], dbu(width),
                   dbu(width / 2), dbu(width / 2))


def rail_link(stack, centre):
    """Metal1 from a supply contact column to its own rail."""
    rows = library.contact_offsets(stack.width)
    endcap = rule("M1_c1")
    size = rule("Cnt_a")
    low = stack.y + rows[0] - size / 2 - endcap
    high = stack.y + rows[-1] + size / 2 + endcap
    if stack.half == "lower":
        rail = 0.0 if stack.kind == "nmos" else ROW_HEIGHT
    else:
        rail = ROW_HEIGHT if stack.kind == "pmos" else CELL_HEIGHT
    half = rule("M1_a") / 2
    return library.box(centre - half, min(low, rail), centre + half, max(high, rail))


def supply_of(stack):
    return "VDD" if stack.kind == "pmos" else "VSS"


def build(cell_spec, layout=None):
    library.register()
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    pcells = db.Library.library_by_name(library.LIBRARY_NAME)
    top = layout.create_cell(cell_spec.name)

    def variant(name, params):
        return layout.add_pcell_variant(pcells, pcells.layout().pcell_id(name), params)

    frame = variant("frame", {"sites": str(cell_spec.sites),
                              "crossings": ",".join(str(c) for c in cell_spec.crossings)})
    top.insert(db.CellInstArray(frame, db.Trans()))

    metal = library.layer(layout, "Metal1")
    for stack in cell_spec.stacks.values():
        cell_index = variant("stack", {
            "type": stack.kind, "w": f"{stack.width}u", "l": f"{stack.length}u",
            "contacts": ",".join("1" if flag else "0" for flag in stack.contacted),
            "extra": ",".join(f"{value}u" for value in stack.extra)})
        top.insert(db.CellInstArray(cell_index, db.Trans(dbu(stack.x), dbu(stack.y))))
        for net, flag, centre in zip(stack.nets, stack.contacted, stack.geometry["centres"]):
            if flag and net == supply_of(stack):
                top.shapes(metal).insert(rail_link(stack, stack.x + centre))

    poly = library.layer(layout, "GatPoly")
    for _net, points, width, _line in cell_spec.poly:
        top.shapes(poly).insert(path_shape(points, width))

    for _net, (x, y), (width, height), _line in cell_spec.contacts:
        params = {}
        if width or height:
            params = {"mw": f"{width}u" if width else "", "mh": f"{height}u" if height else ""}
        contact = variant("gate_contact", params)
        top.insert(db.CellInstArray(contact, db.Trans(dbu(x), dbu(y))))

    for _net, points, width, _line in cell_spec.metal:
        top.shapes(metal).insert(path_shape(points, width))

    pin = library.layer(layout, "Metal1.pin")
    text = library.layer(layout, "Metal1.text")
    for net, ((x1, y1), (x2, y2)), _line in cell_spec.pins:
        shape = library.box(x1, y1, x2, y2)
        top.shapes(metal).insert(shape)
        top.shapes(pin).insert(shape)
        top.shapes(text).insert(db.Text(net, db.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))

    for instance in top.each_inst():
        if layout.cell(instance.cell_index).is_empty():
            raise StickError(f"{cell_spec.name}: PCell {instance.cell.display_title()} drew nothing")

    top.flatten(-1, True)
    for layer_index in layout.layer_indexes():
        shapes = top.shapes(layer_index)
        info = layout.get_info(layer_index)
        if (info.layer, info.datatype) in (LAYERS["Metal1.text"],):
            continue
        region = db.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)
    return layout, top


def describe(cell_spec):
    lines = []
    for stack in cell_spec.stacks.values():
        gates = " ".join(f"g{index + 1}={stack.x + x:.3f}"
                         for index, x in enumerate(stack.geometry["gates"]))
        lines.append(f"{stack.name:8s} {stack.kind} {stack.half:5s} "
                     f"x {stack.x:.3f}..{stack.x + stack.geometry['length']:.3f} "
                     f"y {stack.y:.3f}..{stack.y + stack.width:.3f}  {gates}")
    return "\n".join(lines)


def compile_file(path, out):
    cell_spec = parse_file(path)
    layout, _top = build(cell_spec)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return cell_spec


if __name__ == "__main__":
    try:
        spec = compile_file(sys.argv[1], sys.argv[2])
    except StickError as error:
        sys.exit(f"sticks: {error}")
    print(describe(spec))
