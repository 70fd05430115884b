# ------------------------------------------------------------------------
# library.py  Primitive PCells of the sehcells layouts
# ------------------------------------------------------------------------

import math

import klayout.db as db

from rules import (CELL_HEIGHT, GRID, LAYERS, NWELL_BOTTOM, NWELL_SIDE,
                   NWELL_TOP, PSD_PMOS_HIGH, PSD_PMOS_LOW, PSD_SIDE,
                   PSD_TAP_OVER, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH,
                   TAP_HEIGHT, dbu, rule, snap, um)

LIBRARY_NAME = "SehCells"


# ------------------------------------------------------------------------
# Shared geometry
# ------------------------------------------------------------------------

def box(x1, y1, x2, y2):
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def contact_offsets(span):
    """Centres of a row of contacts that fits in span, at the kit's pitch."""
    size, space, enclosure = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    count = max(1, int(math.floor((span - 2 * enclosure + space) / (size + space) + 1e-9)))
    length = count * size + (count - 1) * space
    first = (span - length) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def stack_geometry(width, length, contacted, extra=None):
    """Gate and region centres of a series stack, from its left Activ edge.

    contacted holds one flag per diffusion region, so it has one entry
    more than the stack has gates.
    """
    if len(contacted) < 2:
        raise ValueError("a stack needs at least one gate")
    extra = extra or [0.0] * len(contacted)
    end_contacted = rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f")
    end_plain = rule("Act_c")
    inner_contacted = 2 * rule("Cnt_f") + rule("Cnt_a")
    inner_plain = rule("Gat_b")

    regions, gates, centres = [], [], []
    x = 0.0
    last = len(contacted) - 1
    for index, flag in enumerate(contacted):
        if index in (0, last):
            span = end_contacted if flag else end_plain
        else:
            span = inner_contacted if flag else inner_plain
        span += extra[index]
        regions.append((snap(x), snap(x + span)))
        if not flag:
            centres.append(snap(x + span / 2))
        elif index == 0 and last > 0:
            centres.append(snap(x + span - rule("Cnt_f") - rule("Cnt_a") / 2))
        elif index == last:
            centres.append(snap(x + rule("Cnt_f") + rule("Cnt_a") / 2))
        else:
            centres.append(snap(x + span / 2))
        x += span
        if index < last:
            gates.append(snap(x + length / 2))
            x += length
    return {"gates": gates, "regions": regions, "centres": centres,
            "length": snap(x), "width": width}


# ------------------------------------------------------------------------
# stack: series devices on one diffusion strip
# ------------------------------------------------------------------------

class Stack(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "nmos or pmos", default="nmos")
        self.param("w", self.TypeString, "Width", default="0.50u")
        self.param("l", self.TypeString, "Length", default="0.13u")
        self.param("contacts", self.TypeString, "Contacted regions (1,0,1)", default="1,1")
        self.param("extra", self.TypeString, "Extra region widths", default="")

    def display_text_impl(self):
        return f"stack {self.type} w={self.w} l={self.l} contacts={self.contacts}"

    def produce_impl(self):
        width, length = um(self.w), um(self.l)
        flags = [item.strip() == "1" for item in self.contacts.split(",")]
        extra = [um(item) for item in self.extra.split(",")] if self.extra else None
        shape = stack_geometry(width, length, flags, extra)
        cell, layout = self.cell, self.layout

        cell.shapes(layer(layout, "Activ")).insert(box(0, 0, shape["length"], width))

        overhang = rule("Gat_c")
        for centre in shape["gates"]:
            cell.shapes(layer(layout, "GatPoly")).insert(
                box(centre - length / 2, -overhang, centre + length / 2, width + overhang))

        # contact columns with their Metal1 strips
        size, endcap = rule("Cnt_a"), rule("M1_c1")
        for flag, centre in zip(flags, shape["centres"]):
            if not flag:
                continue
            rows = contact_offsets(width)
            for y in rows:
                cell.shapes(layer(layout, "Cont")).insert(
                    box(centre - size / 2, y - size / 2, centre + size / 2, y + size / 2))
            strip = max(rule("M1_a"), size)
            cell.shapes(layer(layout, "Metal1")).insert(
                box(centre - strip / 2, rows[0] - size / 2 - endcap,
                    centre + strip / 2, rows[-1] + size / 2 + endcap))


# ------------------------------------------------------------------------
# gate_contact: poly landing pad with Cont and Metal1
# ------------------------------------------------------------------------

def gate_contact_sizes():
    size = rule("Cnt_a")
    poly = size + 2 * rule("Cnt_d")
    metal = max(size + 2 * rule("M1_c1"), math.sqrt(rule("M1_d")))
    return size, snap(poly), snap(metal + GRID / 2)


class GateContact(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("mw", self.TypeString, "Metal1 pad width (default square)", default="")
        self.param("mh", self.TypeString, "Metal1 pad height (default square)", default="")

    def display_text_impl(self):
        return "gate_contact"

    def produce_impl(self):
        size, poly, metal = gate_contact_sizes()
        cell, layout = self.cell, self.layout
        cell.shapes(layer(layout, "GatPoly")).insert(box(-poly / 2, -poly / 2, poly / 2, poly / 2))
        cell.shapes(layer(layout, "Cont")).insert(box(-size / 2, -size / 2, size / 2, size / 2))
        width = um(self.mw) if self.mw else metal
        height = um(self.mh) if self.mh else metal
        if min(width, height) < size - 1e-9:
            raise ValueError("the Metal1 pad must cover the contact")
        cell.shapes(layer(layout, "Metal1")).insert(box(-width / 2, -height / 2, width / 2, height / 2))


# ------------------------------------------------------------------------
# tap: ntap1 or ptap1 strip
# ------------------------------------------------------------------------

def draw_tap(cell, layout, kind, length, x0=0.0, y0=0.0, height=TAP_HEIGHT,
             pitch=SITE_WIDTH, offset=SITE_WIDTH / 2):
    if kind not in ("ntap1", "ptap1"):
        raise ValueError(f"tap type {kind} is neither ntap1 nor ptap1")
    size, enclosure = rule("Cnt_a"), rule("Cnt_c")

    cell.shapes(layer(layout, "Activ")).insert(box(x0, y0, x0 + length, y0 + height))
    x = offset
    while x + size / 2 + enclosure <= length + 1e-9:
        if x - size / 2 - enclosure >= -1e-9:
            cell.shapes(layer(layout, "Cont")).insert(
                box(x0 + x - size / 2, y0 + height / 2 - size / 2,
                    x0 + x + size / 2, y0 + height / 2 + size / 2))
        x += pitch
    cell.shapes(layer(layout, "Metal1")).insert(box(x0, y0, x0 + length, y0 + height))
    if kind == "ptap1":
        cell.shapes(layer(layout, "pSD")).insert(
            box(x0 - PSD_SIDE, y0 - PSD_TAP_OVER, x0 + length + PSD_SIDE, y0 + height + PSD_TAP_OVER))


class Tap(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "ntap1 or ptap1", default="ptap1")
        self.param("length", self.TypeString, "Length", default="0.48u")
        self.param("height", self.TypeString, "Height", default=f"{TAP_HEIGHT}u")
        self.param("pitch", self.TypeString, "Contact pitch", default=f"{SITE_WIDTH}u")
        self.param("offset", self.TypeString, "First contact centre", default=f"{SITE_WIDTH / 2}u")

    def display_text_impl(self):
        return f"tap {self.type} {self.length}"

    def produce_impl(self):
        draw_tap(self.cell, self.layout, self.type, um(self.length), height=um(self.height),
                 pitch=um(self.pitch), offset=um(self.offset))


# ------------------------------------------------------------------------
# frame: double-height cell frame with crossing columns
# ------------------------------------------------------------------------

def parse_columns(text):
    text = str(text).strip()
    if not text:
        return []
    return sorted({int(item) for item in text.replace(",", " ").split()})


def ntap_segments(sites, crossings):
    """Site ranges of the ntap strip, which the crossing columns cut."""
    segments, start = [], 0
    for column in list(crossings) + [sites]:
        if column > start:
            segments.append((start, column))
        start = column + 1
    return segments


class Frame(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeString, "Width in sites", default="4")
        self.param("crossings", self.TypeString, "Crossing columns (site indices)", default="")

    def display_text_impl(self):
        return f"frame {self.sites} sites, crossings {self.crossings}"

    def produce_impl(self):
        sites = int(self.sites)
        crossings = parse_columns(self.crossings)
        for column in crossings:
            if not 0 <= column < sites:
                raise ValueError(f"crossing column {column} lies outside {sites} sites")
        width = sites * SITE_WIDTH
        cell, layout = self.cell, self.layout
        half = RAIL_WIDTH / 2

        cell.shapes(layer(layout, "prBoundary")).insert(box(0, 0, width, CELL_HEIGHT))

        # rails, pins and labels
        for net, y in (("VSS", 0.0), ("VDD", ROW_HEIGHT), ("VSS", CELL_HEIGHT)):
            rail = box(0, y - half, width, y + half)
            cell.shapes(layer(layout, "Metal1")).insert(rail)
            cell.shapes(layer(layout, "Metal1.pin")).insert(rail)
            cell.shapes(layer(layout, "Metal1.text")).insert(
                db.Text(net, db.Trans(dbu(width / 2), dbu(y))))

        # substrate and well taps
        placements = [("ptap1", 0, sites, -TAP_HEIGHT / 2),
                      ("ptap1", 0, sites, CELL_HEIGHT - TAP_HEIGHT / 2)]
        placements += [("ntap1", start, end, ROW_HEIGHT - TAP_HEIGHT / 2)
                       for start, end in ntap_segments(sites, crossings)]
        for kind, start, end, y in placements:
            draw_tap(cell, layout, kind, (end - start) * SITE_WIDTH, start * SITE_WIDTH, y)

        # well and PMOS implant
        cell.shapes(layer(layout, "NWell")).insert(
            box(-NWELL_SIDE, NWELL_BOTTOM, width + NWELL_SIDE, NWELL_TOP))
        for low, high in ((PSD_PMOS_LOW, PSD_PMOS_HIGH),
                          (CELL_HEIGHT - PSD_PMOS_HIGH, CELL_HEIGHT - PSD_PMOS_LOW)):
            cell.shapes(layer(layout, "pSD")).insert(box(-PSD_SIDE, low, width + PSD_SIDE, high))


# ------------------------------------------------------------------------
# Registration
# ------------------------------------------------------------------------

class SehCellsLibrary(db.Library):

    def __init__(self):
        self.description = "sehcells primitive PCells"
        self.layout().dbu = 0.001
        self.layout().register_pcell("stack", Stack())
        self.layout().register_pcell("gate_contact", GateContact())
        self.layout().register_pcell("tap", Tap())
        self.layout().register_pcell("frame", Frame())
        self.register(LIBRARY_NAME)


def register():
    library = db.Library.library_by_name(LIBRARY_NAME)
    if library is None:
        library = SehCellsLibrary()
    return library
