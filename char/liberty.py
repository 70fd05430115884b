# ------------------------------------------------------------------------
# liberty.py  Liberty library from characterisation results
# ------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "common" / "cells.toml"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells.table import TableError, latch_pins, read_entry  # noqa: E402

PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}
KINDS         = ("latch", "flipflop")


class LibertyError(Exception):
    pass


def library_name(corner: dict, process: str) -> str:
    if process not in PROCESS_NAMES:
        raise LibertyError(f"no library name for process {process!r}")
    voltage = f"{corner['vdd']:.2f}".replace(".", "p")
    return f"sehcells_{PROCESS_NAMES[process]}_{voltage}V_{corner['temp']:g}C"


def lef_area(path: Path, cell: str) -> float:
    if not path.is_file():
        raise LibertyError(f"LEF {path} not found")
    text = path.read_text()
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if macro is None:
        raise LibertyError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if size is None:
        raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# ------------------------------------------------------------------------
# Text helpers
# ------------------------------------------------------------------------

def number(value: float) -> str:
    if value is None or not math.isfinite(value):
        raise LibertyError(f"value {value!r} cannot go into Liberty")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values: list) -> str:
    return ", ".join(number(value) for value in values)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text: str = "") -> None:
        self.lines.append("  " * self.depth + text if text else "")

    def attribute(self, name: str, value, quoted: bool = False) -> None:
        text = f'"{value}"' if quoted else (number(value) if isinstance(value, float) else value)
        self.line(f"{name} : {text};")

    def open(self, header: str) -> None:
        self.line(header + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def table(self, kind: str, template: str, indices: list, values) -> None:
        self.open(f"{kind} ({template})")
        for number_, index in enumerate(indices, 1):
            self.line(f'index_{number_} ("{row(index)}");')
        rows = values if isinstance(values[0], list) else [values]
        for rows_index, values_row in enumerate(rows):
            if len(values_row) != len(indices[-1]):
                raise LibertyError(f"{kind}: row of {len(values_row)} values against an index of {len(indices[-1])}")
        if len(indices) == 2 and len(rows) != len(indices[0]):
            raise LibertyError(f"{kind}: {len(rows)} rows against an index of {len(indices[0])}")
        self.line("values ( \\")
        for position, values_row in enumerate(rows):
            ending = ", \\" if position + 1 < len(rows) else " \\"
            self.line(f'  "{row(values_row)}"{ending}')
        self.line(");")
        self.close()


# ------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------

TEMPLATES = {
    "delay":      ("lu_table_template", "delay_7x7", ("input_net_transition", "total_output_net_capacitance")),
    "energy":     ("power_lut_template", "energy_7x7", ("input_transition_time", "total_output_net_capacitance")),
    "constraint": ("lu_table_template", "constraint_3x3", ("constrained_pin_transition", "related_pin_transition")),
    "width":      ("lu_table_template", "width_3", ("constrained_pin_transition",)),
    "passive":    ("power_lut_template", "passive_energy_7", ("input_transition_time",)),
}

# Written only into a library that holds a flip-flop, so that a library
# of latches keeps its text
PAIR_TEMPLATE = ("lu_table_template", "constraint_2x2", ("constrained_pin_transition", "related_pin_transition"))


def header(writer: Writer, name: str, corner: dict, index: dict, pairs: bool = False) -> None:
    writer.open(f"library ({name})")
    writer.attribute("comment", "Characterised by char/characterise.py on the netlists of signoff extract", True)
    writer.attribute("delay_model", "table_lookup")
    writer.line("capacitive_load_unit (1,pf);")
    writer.attribute("current_unit", "1uA", True)
    writer.attribute("leakage_power_unit", "1pW", True)
    writer.attribute("pulling_resistance_unit", "1kohm", True)
    writer.attribute("time_unit", "1ns", True)
    writer.attribute("voltage_unit", "1V", True)
    writer.attribute("default_cell_leakage_power", "0")
    writer.attribute("default_fanout_load", "1")
    writer.attribute("default_inout_pin_cap", "0.006")
    writer.attribute("default_input_pin_cap", "0.006")
    writer.attribute("default_leakage_power_density", "0")
    writer.attribute("default_max_capacitance", number(index["load"][-1]))
    writer.attribute("default_max_transition", number(index["slew"][-1]))
    writer.attribute("default_output_pin_cap", "0")
    for edge in ("rise", "fall"):
        writer.attribute(f"input_threshold_pct_{edge}", "50")
        writer.attribute(f"output_threshold_pct_{edge}", "50")
        writer.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        writer.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    writer.attribute("slew_derate_from_library", "1")
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", number(corner["temp"]))
    writer.attribute("nom_voltage", number(corner["vdd"]))
    writer.open(f"operating_conditions ({name})")
    writer.attribute("process", "1")
    writer.attribute("temperature", number(corner["temp"]))
    writer.attribute("voltage", number(corner["vdd"]))
    writer.close()
    writer.attribute("default_operating_conditions", name)

    indices = {"delay": [index["slew"], index["load"]], "energy": [index["slew"], index["load"]],
               "constraint": [index["constraint_slew"], index["constraint_slew"]],
               "width": [index["constraint_slew"]], "passive": [index["slew"]]}
    templates = dict(TEMPLATES)
    if pairs:
        templates["pair"] = PAIR_TEMPLATE
        indices["pair"] = [index["pair_slew"], index["pair_slew"]]
    for key, (group, template, variables) in templates.items():
        writer.open(f"{group} ({template})")
        for position, variable in enumerate(variables, 1):
            writer.attribute(f"variable_{position}", variable)
        for position, values in enumerate(indices[key], 1):
            writer.line(f'index_{position} ("{row(values)}");')
        writer.close()


# ------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------

def input_pin(writer: Writer, name: str, figures: dict, max_transition: float, clock: bool = False) -> None:
    writer.open(f"pin ({name})")
    if clock:
        writer.attribute("clock", "true")
    writer.attribute("direction", "input")
    writer.attribute("max_transition", number(max_transition))
    writer.attribute("capacitance", number(figures["capacitance"]))
    for edge in ("rise", "fall"):
        writer.attribute(f"{edge}_capacitance", number(figures[f"{edge}_capacitance"]))
        low, high = figures[f"{edge}_capacitance_range"]
        writer.line(f"{edge}_capacitance_range ({number(low)}, {number(high)});")


def hidden_power(writer: Writer, index: dict, energies: dict, when: str | None) -> None:
    writer.open("internal_power ()")
    if when:
        writer.attribute("when", when, True)
    for edge in ("rise", "fall"):
        writer.table(f"{edge}_power", TEMPLATES["passive"][1], [index["slew"]], energies[f"{edge}_power"])
    writer.close()


def latch_cell(writer: Writer, report: dict, area: float, pins: dict) -> None:
    index = report["index"]
    data, enable, output = pins["data"], pins["enable"], pins["output"]
    delay, energy, constraint, width = (TEMPLATES[key][1] for key in ("delay", "energy", "constraint", "width"))
    writer.open(f"cell ({report['cell']})")
    writer.attribute("area", number(area))
    writer.attribute("cell_leakage_power", number(report["cell_leakage_power"]))
    for state in report["leakage"]:
        literals = [f"{'' if state['data'] else '!'}{data}", f"{'' if state['gate'] else '!'}{enable}",
                    f"{'' if state['q'] else '!'}{output}"]
        writer.open("leakage_power ()")
        writer.attribute("value", number(state["power"]))
        writer.attribute("when", "&".join(literals), True)
        writer.close()

    # Data input
    input_pin(writer, data, report["pins"][data], index["slew"][-1])
    for kind in ("setup", "hold"):
        writer.open("timing ()")
        writer.attribute("related_pin", enable, True)
        writer.attribute("timing_type", f"{kind}_falling")
        for edge in ("rise", "fall"):
            writer.table(f"{edge}_constraint", constraint, [index["constraint_slew"], index["constraint_slew"]],
                         report[kind][f"{edge}_constraint"])
        writer.close()
    hidden_power(writer, index, report["hidden_power"][data], f"!{enable}")
    writer.close()

    # Enable input
    input_pin(writer, enable, report["pins"][enable], index["slew"][-1], clock=True)
    writer.open("timing ()")
    writer.attribute("related_pin", enable, True)
    writer.attribute("timing_type", "min_pulse_width")
    writer.table("rise_constraint", width, [index["constraint_slew"]], report["pulse"])
    writer.close()
    hidden_power(writer, index, report["hidden_power"][enable], None)
    writer.close()

    # Output
    writer.open(f"pin ({output})")
    writer.attribute("direction", "output")
    writer.attribute("function", "IQ", True)
    writer.attribute("min_capacitance", number(index["load"][0]))
    writer.attribute("max_capacitance", number(index["load"][-1]))
    for related, sense, kind in ((data, "positive_unate", "combinational"), (enable, "non_unate", "rising_edge")):
        tables = report["arcs"][related]
        writer.open("timing ()")
        writer.attribute("related_pin", related, True)
        writer.attribute("timing_sense", sense)
        writer.attribute("timing_type", kind)
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            writer.table(key, delay, [index["slew"], index["load"]], tables[key])
        writer.close()
    for related in (data, enable):
        tables = report["arcs"][related]
        writer.open("internal_power ()")
        writer.attribute("related_pin", related, True)
        for key in ("rise_power", "fall_power"):
            writer.table(key, energy, [index["slew"], index["load"]], tables[key])
        writer.close()
    writer.close()

    writer.open("latch (IQ,IQN)")
    writer.attribute("data_in", data, True)
    writer.attribute("enable", enable, True)
    writer.close()
    writer.close()


# ------------------------------------------------------------------------
# Flip-flop
# ------------------------------------------------------------------------

# Every flip-flop has these pins, S in the ff and L in the latch
CLOCK, DATA, SELECT, SELECT_BAR, SCAN_P, SCAN_N, SPLIT = "CK", "D", "SE", "SEB", "SCI_PDH", "SCI_NDH", "CNF"
OUTPUT, SCAN_OUTPUTS = "Q", ("SCO_PDH", "SCO_NDH")
FLIPFLOP_INPUTS = (CLOCK, DATA, SELECT, SELECT_BAR, SCAN_P, SCAN_N, SPLIT)
NEXT_STATE      = f"({SELECT} & {SCAN_P}) | (!{SELECT} & {DATA})"
NEXTSTATE_TYPES = {DATA: "data", SELECT: "scan_enable", SCAN_P: "scan_in"}


def constraint_pair(writer: Writer, template: str, indices: list, related: str, kinds: dict) -> None:
    """Setup and hold groups of one pin, with the edges that the results hold."""
    for kind in ("setup", "hold"):
        tables = kinds[kind]
        if not tables:
            raise LibertyError(f"no {kind} tables against {related}")
        writer.open("timing ()")
        writer.attribute("related_pin", related, True)
        writer.attribute("timing_type", f"{kind}_rising")
        for edge in ("rise", "fall"):
            if f"{edge}_constraint" in tables:
                writer.table(f"{edge}_constraint", template, indices, tables[f"{edge}_constraint"])
        writer.close()


def delay_arc(writer: Writer, index: dict, related: str, kind: str, tables: dict) -> None:
    writer.open("timing ()")
    writer.attribute("related_pin", related, True)
    writer.attribute("timing_sense", "non_unate")
    writer.attribute("timing_type", kind)
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        writer.table(key, TEMPLATES["delay"][1], [index["slew"], index["load"]], tables[key])
    writer.close()


def flipflop_cell(writer: Writer, report: dict, area: float) -> None:
    """An ff group for S and a latch group for L, which follows S while CNF is low."""
    index = report["index"]
    pins, constraints = report["pins"], report["constraints"]
    data_grid = [index["constraint_slew"], index["constraint_slew"]]
    pair_grid = [index["pair_slew"], index["pair_slew"]]
    writer.open(f"cell ({report['cell']})")
    writer.attribute("area", number(area))
    writer.attribute("cell_leakage_power", number(report["cell_leakage_power"]))
    for state in report["leakage"]:
        writer.open("leakage_power ()")
        writer.attribute("value", number(state["power"]))
        writer.attribute("when", "&".join(f"{'' if level else '!'}{pin}" for pin, level in state["levels"].items()), True)
        writer.close()

    # Clock
    input_pin(writer, CLOCK, pins[CLOCK], index["slew"][-1], clock=True)
    writer.open("timing ()")
    writer.attribute("related_pin", CLOCK, True)
    writer.attribute("timing_type", "min_pulse_width")
    writer.table("rise_constraint", TEMPLATES["width"][1], [index["constraint_slew"]], report["pulse"]["high"])
    writer.table("fall_constraint", TEMPLATES["width"][1], [index["constraint_slew"]], report["pulse"]["low"])
    writer.close()
    hidden_power(writer, index, report["hidden_power"][CLOCK], None)
    writer.close()

    # Data, scan and split inputs
    for pin in FLIPFLOP_INPUTS[1:]:
        input_pin(writer, pin, pins[pin], index["slew"][-1])
        if pin in NEXTSTATE_TYPES:
            writer.attribute("nextstate_type", NEXTSTATE_TYPES[pin])
        grid = data_grid if pin == DATA else pair_grid
        template = TEMPLATES["constraint"][1] if pin == DATA else PAIR_TEMPLATE[1]
        constraint_pair(writer, template, grid, CLOCK, constraints[pin])
        if pin == DATA:
            hidden_power(writer, index, report["hidden_power"][DATA], f"!{CLOCK}&!{SELECT}")
        writer.close()

    # Outputs
    for pin in (OUTPUT,) + SCAN_OUTPUTS:
        writer.open(f"pin ({pin})")
        writer.attribute("direction", "output")
        writer.attribute("function", "IL" if pin == OUTPUT else "IQ", True)
        writer.attribute("min_capacitance", number(index["load"][0]))
        writer.attribute("max_capacitance", number(index["load"][-1]))
        arcs = [(CLOCK, "rising_edge")] + ([(SPLIT, "falling_edge")] if pin == OUTPUT else [])
        for related, kind in arcs:
            delay_arc(writer, index, related, kind, report["arcs"][related][pin])
        for related, _ in arcs:
            tables = report["arcs"][related][pin]
            if "rise_power" in tables:
                writer.open("internal_power ()")
                writer.attribute("related_pin", related, True)
                for key in ("rise_power", "fall_power"):
                    writer.table(key, TEMPLATES["energy"][1], [index["slew"], index["load"]], tables[key])
                writer.close()
        writer.close()

    writer.open("ff (IQ,IQN)")
    writer.attribute("clocked_on", CLOCK, True)
    writer.attribute("next_state", NEXT_STATE, True)
    writer.close()
    writer.open("latch (IL,ILN)")
    writer.attribute("data_in", "IQ", True)
    writer.attribute("enable", f"!{SPLIT}", True)
    writer.close()
    writer.close()


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def load_report(path: Path) -> dict:
    if not path.is_file():
        raise LibertyError(f"results {path} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None


def cell_area(lef: Path, cell: str, areas: dict) -> float:
    """Area from the cell's LEF, or as given for a cell that is not drawn yet."""
    if cell in areas:
        if (lef / f"{cell}.lef").is_file():
            raise LibertyError(f"{cell} has a LEF in {lef}, so its area cannot be given")
        return areas[cell]
    return lef_area(lef / f"{cell}.lef", cell)


def write_library(cells: list, corner_name: str, results: Path, lef: Path, table: Path, areas: dict | None = None) -> tuple:
    reports = [load_report(results / f"{cell}.{corner_name}.json") for cell in cells]
    corners = {json.dumps(report["corner"], sort_keys=True) for report in reports}
    indices = {json.dumps(report["index"], sort_keys=True) for report in reports}
    if len(corners) != 1 or len(indices) != 1:
        raise LibertyError(f"results of {', '.join(cells)} at {corner_name} differ in corner or index")
    corner, index = reports[0]["corner"], reports[0]["index"]
    name = library_name(corner, corner["process"])
    kinds = {}
    for cell in cells:
        try:
            kinds[cell] = read_entry(table, cell).get("kind")
        except TableError as error:
            raise LibertyError(str(error)) from None
        if kinds[cell] not in KINDS:
            raise LibertyError(f"{cell}: no Liberty writer for kind {kinds[cell]!r}")
    for cell, report in zip(cells, reports):
        if kinds[cell] == "flipflop" and report.get("kind") != "flipflop":
            raise LibertyError(f"results for {cell} are not those of a flip-flop")

    writer = Writer()
    writer.line("/*")
    writer.line(f" {name}.lib")
    writer.line(" Generated by char/liberty.py from the results of char/characterise.py; do not edit.")
    writer.line("*/")
    writer.line()
    header(writer, name, corner, index, pairs="flipflop" in kinds.values())
    for cell, report in zip(cells, reports):
        if report["cell"] != cell:
            raise LibertyError(f"results for {report['cell']} filed under {cell}")
        area = cell_area(lef, cell, areas or {})
        if kinds[cell] == "flipflop":
            flipflop_cell(writer, report, area)
            continue
        try:
            pins = latch_pins(read_entry(table, cell), table, cell)
        except TableError as error:
            raise LibertyError(str(error)) from None
        latch_cell(writer, report, area, pins)
    writer.close()
    return name, "\n".join(writer.lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write a Liberty library from characterisation results.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--results", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--out", type=Path, required=True, help="folder of the library")
    parser.add_argument("--area", action="append", default=[], metavar="CELL=UM2",
                        help="area of a cell that has no LEF yet (repeatable)")
    args = parser.parse_args(argv)
    try:
        areas = {}
        for given in args.area:
            cell, _, value = given.partition("=")
            try:
                areas[cell] = float(value)
            except ValueError:
                raise LibertyError(f"--area {given}: expected CELL=UM2") from None
            if not areas[cell] > 0:
                raise LibertyError(f"--area {given}: the area must be positive")
        name, text = write_library(args.cells, args.corner, args.results, args.lef, args.table, areas)
    except (LibertyError, KeyError, TypeError, IndexError) as error:
        print(f"liberty: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    target = args.out / f"{name}.lib"
    partial = target.with_suffix(".lib.partial")
    partial.write_text(text)
    os.replace(partial, target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
