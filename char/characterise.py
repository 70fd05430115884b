# ------------------------------------------------------------------------
# characterise.py  Timing, power and pin figures from ngspice
# ------------------------------------------------------------------------

import argparse
import json
import resource
import sys
import time
import tomllib
from contextlib import ExitStack
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells.table import TableError, latch_pins, read_entry  # noqa: E402
from char import flipflop  # noqa: E402
from char.search import SearchError, bounded, interpolate, largest, mean, most_trials, serpentine, smallest  # noqa: E402
from char.stimulus import (HISTORIES, NS, PF, CharError, Wave, edge, edge_pair, edge_pair_row, energy,  # noqa: E402
                           folder, held_copy, merged_histories, pulse, ramp, slower)
from sim.runner import (Corner, SimError, instance_line, load_corners, logic_level, models_path,  # noqa: E402
                        ngspice, parse_measurements, pool_size, prepare_folder, run_pool, run_when_ready,
                        write_deck)
from sim.session import Session  # noqa: E402

SETTINGS = ROOT / "char" / "settings.toml"
TABLE    = ROOT / "cells" / "common" / "cells.toml"
BUILD    = ROOT / "build" / "char"

# Nodes of the SEH latch set by .ic for a held state
HELD_NODES = ("pdh", "ndh", "dh", "qi", "n23", "n32", "n56", "n65")

KINDS = ("latch", "flipflop")


def load_settings(path: Path = SETTINGS) -> dict:
    if not path.is_file():
        raise CharError(f"settings {path} not found")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_cell(cell: str, path: Path = TABLE) -> dict:
    try:
        entry = read_entry(path, cell)
    except TableError as error:
        raise CharError(str(error)) from None
    if entry.get("kind") not in KINDS:
        raise CharError(f"{cell}: the characteriser has no plan for kind {entry.get('kind')!r}")
    return entry

# ------------------------------------------------------------------------
# Waveforms and decks
# ------------------------------------------------------------------------

@dataclass
class Bench:
    cell: str
    corner: Corner
    netlist: Path
    pins: dict
    settings: dict

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def deck(self, title: str, waves: list, held: dict | None = None, values: dict | None = None,
             tail: tuple = ()) -> str:
        simulator = self.settings["simulator"]
        parameters = {"load": self.settings["constraint"]["load"] * PF}
        for wave in waves:
            parameters |= wave.defaults(self.vdd)
        parameters |= values or {}
        lines = [
            f"* {self.cell} {title} at {self.corner.name}, {self.vdd:g} V, {self.corner.temp:g} C",
            f".lib {models_path()} {self.corner.section}",
            f".include {self.netlist.resolve()}",
            f".temp {self.corner.temp:g}",
            ".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()),
            f".option {simulator['options']}",
            f"vvdd vdd 0 {self.vdd:g}",
            "vvss vss 0 0",
        ]
        lines += [f"v{wave.net} {wave.net} 0 pwl({wave.pwl(self.vdd)})" for wave in waves]
        quiet = {"data", "clock"} - {wave.net for wave in waves}
        if quiet:
            raise CharError(f"{title}: no waveform for {', '.join(sorted(quiet))}")
        lines += ["cload q 0 {load}", instance_line(self.netlist, self.cell, self.nets())]
        if held:
            lines.append(".ic " + " ".join(f"v(xdut.{node})={value:.6g}" for node, value in held.items()))
        lines += list(tail) + [".end"]
        return "\n".join(lines) + "\n"

    def nets(self) -> dict:
        return {self.pins["data"]: "data", self.pins["enable"]: "clock", self.pins["output"]: "q",
                "VDD": "vdd", "VSS": "vss"}

    # Measurement lines
    def half(self) -> str:
        return f"{0.5 * self.vdd:.6g}"

    def delay(self, name: str, trigger: str, trigger_edge: str, target_edge: str) -> str:
        return (f"meas tran {name} trig v({trigger}) val={self.half()} {trigger_edge} "
                f"targ v(q) val={self.half()} {target_edge}")

    def transition(self, name: str, target_edge: str) -> str:
        low, high = f"{0.2 * self.vdd:.6g}", f"{0.8 * self.vdd:.6g}"
        return f"meas tran {name} trig v(q) val={low} {target_edge} targ v(q) val={high} {target_edge}" \
            if target_edge.startswith("rise") else \
            f"meas tran {name} trig v(q) val={high} {target_edge} targ v(q) val={low} {target_edge}"

    def analysis(self, window: float, stop: float) -> str:
        simulator = self.settings["simulator"]
        step = window / simulator["points"]
        return f"tran {step:.6g} {stop:.6g} 0 {10 * step:.6g}"

    def window(self, slew_ns: float, load_pf: float) -> float:
        simulator = self.settings["simulator"]
        return ramp(slew_ns) + (simulator["settle"] + simulator["settle_per_pf"] * load_pf) * NS


# ------------------------------------------------------------------------
# Held states
# ------------------------------------------------------------------------

def settle(bench: Bench, build: Path, data: int, stored: int) -> dict:
    """Node voltages of the closed latch a few ns after a real write of stored.

    The open latch takes the other bit from its DC point, D writes
    stored at 0.5 ns, GATE closes at 2 ns, D goes to data at 3 ns, and
    the nodes are read at 8 ns. These start the fresh sessions by .ic,
    at the levels that a write leaves, which differ from the DC solution
    on the nodes written through one pass device.
    """
    name = f"settle_{data}_{stored}"
    waves = [Wave("data", 1 - stored, (stored, data)), Wave("clock", 1, (0,))]
    parameters = (edge("data", 0, 0.5 * NS, 0.0186) | edge("clock", 0, 2 * NS, 0.0186)
                  | edge("data", 1, 3 * NS, 0.0186))
    return snapshot(bench, build, name, waves, parameters, 8 * NS, stored)


def opened(bench: Bench, build: Path, data: int) -> dict:
    """Node voltages of the open latch 2 ns after D wrote data over the other bit.

    These start the fresh constraint sessions and the GATE edge pairs,
    which open with the latch open.
    """
    name = f"opened_{data}"
    waves = [Wave("data", 1 - data, (data,)), Wave("clock", 1)]
    return snapshot(bench, build, name, waves, edge("data", 0, 1 * NS, 0.0186), 3 * NS, data)


def snapshot(bench: Bench, build: Path, name: str, waves: list, parameters: dict, at: float, stored: int) -> dict:
    """HELD_NODES at time at of a run, which must leave Q at stored."""
    tail = [f".meas tran {node} find v(xdut.{node}) at={at:.6g}" for node in HELD_NODES]
    tail += [f".meas tran qend find v(q) at={at:.6g}", f".tran 10p {at + 0.2 * NS:.6g} 0 100p"]
    deck = bench.deck(name, waves, values=parameters, tail=tail)
    run_folder = folder(build, bench.cell, bench.corner, name)
    deck_path = write_deck(run_folder, deck)
    measured = parse_measurements(ngspice(run_folder, deck_path), list(HELD_NODES) + ["qend"])
    if logic_level(measured.pop("qend"), bench.vdd) != stored:
        raise CharError(f"{bench.cell} {bench.corner.name} {name}: Q does not hold {stored}")
    return measured


def rest(bench: Bench, build: Path, fresh: dict) -> dict:
    """HELD_NODES of each closed state (data, stored) at its DC point.

    DH is pinned at its rail with .nodeset elsewhere at the levels of a
    real write; PDH and NDH then sit where they stop moving.
    """
    run_folder = prepare_folder(folder(build, bench.cell, bench.corner, "rest"))
    (run_folder / "held.spice").write_text(held_copy(bench.netlist, bench.cell, "dh"))
    lines = [f"* {bench.cell} rested states at {bench.corner.name}, {bench.vdd:g} V, {bench.corner.temp:g} C",
             f".lib {models_path()} {bench.corner.section}",
             f".include {bench.netlist.resolve()}",
             f".include {(run_folder / 'held.spice').resolve()}",
             f".temp {bench.corner.temp:g}", ".option klu abstol=1e-12 vntol=1e-7 itl1=1000"]
    states = list(fresh)
    names = []
    for number, (data, stored) in enumerate(states):
        instance = instance_line(bench.netlist, bench.cell, bench.nets()).rsplit(" ", 1)[0] + f" dh {bench.cell}_held"
        lines += [f".subckt state{number}", instance, f"vvdd vdd 0 {bench.vdd:g}", "vvss vss 0 0",
                  f"vdata data 0 {data * bench.vdd:g}", "vclock clock 0 0", f"vpin dh 0 {(1 - stored) * bench.vdd:g}",
                  ".ends", f"x{number} state{number}"]
        nodes = {node: value for node, value in fresh[(data, stored)].items() if node != "dh"}
        lines.append(".nodeset " + " ".join(f"v(x{number}.xdut.{node})={value:.6g}" for node, value in nodes.items())
                     + f" v(x{number}.q)={stored * bench.vdd:g}")
    lines += [".control", "op"]
    for number, _ in enumerate(states):
        for node in HELD_NODES + ("q",):
            if node != "dh":
                where = f"x{number}.xdut.{node}" if node != "q" else f"x{number}.q"
                lines += [f"let s{number}_{node} = v({where})", f"print s{number}_{node}"]
                names.append(f"s{number}_{node}")
    lines += ["quit", ".endc", ".end"]
    measured = parse_measurements(ngspice(run_folder, write_deck(run_folder, "\n".join(lines) + "\n")), names)
    found = {}
    for number, (data, stored) in enumerate(states):
        if logic_level(measured[f"s{number}_q"], bench.vdd) != stored:
            raise CharError(f"{bench.cell} {bench.corner.name} rested state {data} {stored}: Q is not {stored}")
        found[(data, stored)] = {node: (1 - stored) * bench.vdd if node == "dh" else measured[f"s{number}_{node}"]
                                 for node in HELD_NODES}
    return found


# ------------------------------------------------------------------------
# Delay tables
# ------------------------------------------------------------------------

def delay_rows(bench: Bench, build: Path, related: str, first_up: bool, held: dict | None, leakage_pw: float) -> tuple:
    """Rows of Q delay, transition and energy from D or from GATE, in one order of edges.

    From D the latch is open from its DC point, and D moves to the other
    level and back. From GATE the latch holds the bit opposite to D from
    held, opens, closes, D turns round, and it opens again. first_up
    says whether Q rises on the first edge. The first edge writes over a
    rested bit, the second over a bit written one window before.
    """
    index = bench.settings["index"]
    points = [(slew, load) for slew in index["slew"] for load in index["load"]]
    points.append((bench.settings["midpoint"]["slew"], bench.settings["midpoint"]["load"]))
    low = 0 if first_up else 1
    if related == "data":
        waves = [Wave("data", low, (1 - low, low)), Wave("clock", 1)]
    else:
        waves = [Wave("data", 1 - low, (low,)), Wave("clock", 0, (1, 0, 1))]
    first_way, second_way = ("rise", "fall") if first_up else ("fall", "rise")
    lead = bench.settings["simulator"]["lead"] * NS

    rows = []
    with Session(folder(build, bench.cell, bench.corner, f"{related}_to_q_{first_way}_first"),
                 bench.deck(f"{related} to Q, {first_way} first", waves, held)) as session:
        for slew, load in points:
            window = bench.window(slew, load)
            first = lead + ramp(slew) / 2
            if related == "data":
                second = first + window
                parameters = edge("data", 0, first, slew) | edge("data", 1, second, slew)
                edges = ((f"{first_way}=1", f"{first_way}=1"), (f"{second_way}=1", f"{second_way}=1"))
            else:
                close, change = first + window, first + window + 0.5 * NS
                second = change + 0.5 * NS + ramp(slew) / 2
                parameters = (edge("clock", 0, first, slew) | edge("clock", 1, close, 0.0186)
                              | edge("clock", 2, second, slew) | edge("data", 0, change, 0.0186))
                edges = (("rise=1", f"{first_way}=1"), ("rise=2", f"{second_way}=1"))
            stop = second + window
            first_start, second_start = first - ramp(slew) / 2, second - ramp(slew) / 2
            first_end = first_start + window
            parameters["load"] = load * PF
            measures = [
                bench.delay("delay_first", related, *edges[0]),
                bench.delay("delay_second", related, *edges[1]),
                bench.transition("slew_rise", "rise=1"),
                bench.transition("slew_fall", "fall=1"),
                f"meas tran charge_first integ i(vvdd) from={first_start:.6g} to={first_end:.6g}",
                f"meas tran charge_second integ i(vvdd) from={second_start:.6g} to={stop:.6g}",
                f"meas tran pin_first integ i(v{related}) from={first_start:.6g} to={first_end:.6g}",
                f"meas tran pin_second integ i(v{related}) from={second_start:.6g} to={stop:.6g}",
            ]
            values = session.step(parameters, bench.analysis(window, stop), measures)
            charged = {"rise": load, "fall": 0.0}
            pins = {first_way: values["pin_first"], second_way: values["pin_second"]}
            rows.append({
                "slew": slew, "load": load,
                f"cell_{first_way}": values["delay_first"] / NS, f"cell_{second_way}": values["delay_second"] / NS,
                "rise_transition": values["slew_rise"] / NS, "fall_transition": values["slew_fall"] / NS,
                f"{first_way}_power": energy(bench, values["charge_first"], leakage_pw, first_end - first_start,
                                             charged[first_way]),
                f"{second_way}_power": energy(bench, values["charge_second"], leakage_pw, stop - second_start,
                                              charged[second_way]),
                "pin_rise": -pins["rise"] / bench.vdd / PF,
                "pin_fall": pins["fall"] / bench.vdd / PF,
            })
        steps = session.steps
    return rows, steps


def delay_table(bench: Bench, build: Path, related: str, held: dict, leakage_pw: float) -> dict:
    """Q delay, transition and energy tables from D or from GATE.

    Each table point is the slower delay and transition and the larger
    energy of two sessions in opposite orders of edges, so that each Q
    edge is taken over a rested bit and over one written a window
    before. held maps the bit that Q holds to the rested nodes of the
    GATE sessions; the D sessions start from the open latch's DC point.
    """
    index = bench.settings["index"]
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    found, steps = [], 0
    for first_up in (True, False):
        nodes = None if related == "data" else held[0 if first_up else 1]
        rows, taken = delay_rows(bench, build, related, first_up, nodes, leakage_pw)
        found.append(rows)
        steps += taken
    rows = [slower(list(point), keys) for point in zip(*found)]
    for row in rows:
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if not row[key] > 0:
                raise CharError(f"{bench.cell} {bench.corner.name} {related} to Q {key} {row[key]!r} "
                                f"at slew {row['slew']} load {row['load']}")
    midpoint = rows.pop()
    tables = {}
    for key in keys:
        tables[key] = [[row[key] for row in rows[start:start + len(index["load"])]]
                       for start in range(0, len(rows), len(index["load"]))]
    check = {}
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = interpolate(index["slew"], index["load"], tables[key], midpoint["slew"], midpoint["load"])
        check[key] = {"table": table, "simulated": midpoint[key],
                      "error_pct": 100 * (table - midpoint[key]) / midpoint[key]}
    result = {"related": related, "tables": tables, "midpoint": check, "steps": steps}
    if related == "data":
        light = [[row for row in history if row["load"] == index["load"][0]] for history in found]
        result["pin"] = {way: [row[f"pin_{way}"] for rows_of in light for row in rows_of[:len(index["slew"])]]
                         for way in ("rise", "fall")}
    return result


# ------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------

def constraint_table(bench: Bench, build: Path, kind: str, direction: str, opened: dict) -> dict:
    """Setup or hold of a rising or falling D against the closing GATE edge.

    setup: D moves before GATE falls by the margin, and Q must take the
    new level with a D to Q delay at most pushout above its settled value.
    hold: D moves after GATE falls by the margin, and Q must keep the old
    level, never moving more than glitch of VDD towards the new one. A
    margin must pass from the open latch's DC point (rested) and from
    opened, the nodes just after the open latch took D's first level
    (fresh), each against its own settled delay.
    """
    constraint = bench.settings["constraint"]
    slews = bench.settings["index"]["constraint_slew"]
    simulator = bench.settings["simulator"]
    lead = simulator["lead"] * NS + ramp(max(slews))
    hold_window = simulator["hold_window"] * NS
    start = 0 if direction == "rise" else 1
    waves = [Wave("data", start, (1 - start,)), Wave("clock", 1, (0,))]
    final = 1 - start if kind == "setup" else start
    edges = f"{direction}=1"
    starts = {"fresh": opened[start], "rested": None}

    results = [[None] * len(slews) for _ in slews]
    trials = [[None] * len(slews) for _ in slews]
    settled = {history: {} for history in HISTORIES}
    with ExitStack() as stack:
        sessions = {history: stack.enter_context(Session(
            folder(build, bench.cell, bench.corner, f"{kind}_{direction}_{history}"),
            bench.deck(f"{kind} of a {direction} from a {history} start", waves, starts[history])))
            for history in HISTORIES}

        def run(history: str, data_slew: float, clock_slew: float, margin: float) -> dict:
            if kind == "setup":
                data_middle = lead
                clock_middle = lead + margin * NS
            else:
                clock_middle = lead
                data_middle = lead + margin * NS
            stop = max(data_middle, clock_middle) + ramp(max(data_slew, clock_slew)) + hold_window
            parameters = edge("data", 0, data_middle, data_slew) | edge("clock", 0, clock_middle, clock_slew)
            measures = [f"meas tran qend find v(q) at={stop - 1e-12:.6g}",
                        f"meas tran qlow min v(q) from={min(data_middle, clock_middle) - 0.5 * ramp(data_slew):.6g} to={stop:.6g}",
                        f"meas tran qhigh max v(q) from={min(data_middle, clock_middle) - 0.5 * ramp(data_slew):.6g} to={stop:.6g}"]
            optional = ()
            if kind == "setup":
                measures.append(bench.delay("delay", "data", edges, edges))
                optional = ("delay",)
            return sessions[history].step(parameters, bench.analysis(hold_window, stop), measures, optional)

        def passes(history: str, data_slew: float, clock_slew: float, margin: float) -> bool:
            values = run(history, data_slew, clock_slew, margin)
            if logic_level(values["qend"], bench.vdd) != final:
                return False
            if kind == "setup":
                limit = (1 + constraint["pushout"]) * settled[history][data_slew]
                return values["delay"] is not None and values["delay"] <= limit
            moved = values["qhigh"] if final == 0 else bench.vdd - values["qlow"]
            return moved <= constraint["glitch"] * bench.vdd

        previous = None
        for row, column in serpentine(len(slews), len(slews)):
            data_slew, clock_slew = slews[row], slews[column]
            for history in HISTORIES:
                if kind == "setup" and data_slew not in settled[history]:
                    values = run(history, data_slew, clock_slew, 1.0 + 2 * ramp(max(slews)) / NS)
                    if values["delay"] is None or logic_level(values["qend"], bench.vdd) != final:
                        raise CharError(f"{bench.cell} {bench.corner.name} {kind} {direction}: no settled delay at "
                                        f"slew {data_slew} from a {history} start")
                    settled[history][data_slew] = values["delay"]

            # Start from the neighbour; a setup moves with the settled delay
            if previous is None:
                guess, width = constraint[f"{kind}_guess"], constraint["width"]
            else:
                last_row, last_column = previous
                guess = results[last_row][last_column]
                if kind == "setup":
                    guess += (settled[HISTORIES[0]][data_slew] - settled[HISTORIES[0]][slews[last_row]]) / NS
                width = constraint["width"] + constraint["width_per_slew"] * (
                    abs(data_slew - slews[last_row]) + abs(clock_slew - slews[last_column]))

            searches = [lambda margin, history=history: passes(history, data_slew, clock_slew, margin)
                        for history in HISTORIES]
            try:
                results[row][column], found = bounded(searches, guess, width, constraint["walk"],
                                                      constraint["resolution"])
            except SearchError as error:
                raise CharError(f"{bench.cell} {bench.corner.name} {kind} {direction} at slews D {data_slew} "
                                f"GATE {clock_slew}: {error}") from None
            trials[row][column] = dict(zip(HISTORIES, found))
            previous = (row, column)
        steps = sum(session.steps for session in sessions.values())

    return {"kind": kind, "direction": direction, "table": results, "trials": trials, "steps": steps,
            "settled": {history: {str(slew): delay / NS for slew, delay in delays.items()}
                        for history, delays in settled.items()}}


def pulse_width(bench: Bench, build: Path, stored: int, held: dict) -> dict:
    """Shortest high pulse on GATE that writes D over the held bit.

    held maps each history to the nodes of the closed latch holding
    stored. The write must give a GATE to Q delay at most pushout above
    the one of a long pulse from the same start, from both starts.
    """
    constraint = bench.settings["constraint"]
    slews = bench.settings["index"]["constraint_slew"]
    simulator = bench.settings["simulator"]
    lead = simulator["lead"] * NS + ramp(max(slews))
    hold_window = simulator["hold_window"] * NS
    data = 1 - stored
    waves = [Wave("data", data), Wave("clock", 0, ("peak", 0))]
    target = "rise=1" if data else "fall=1"

    results, trials = [], []
    settled = {history: {} for history in HISTORIES}
    with ExitStack() as stack:
        sessions = {history: stack.enter_context(Session(
            folder(build, bench.cell, bench.corner, f"pulse_{stored}_{history}"),
            bench.deck(f"pulse over {stored} from a {history} start", waves, held[history])))
            for history in HISTORIES}

        def run(history: str, slew: float, width: float) -> dict:
            opening = lead
            closing = lead + width * NS
            stop = closing + ramp(slew) + hold_window
            parameters = pulse(opening, closing, slew, bench.vdd)
            measures = [f"meas tran qend find v(q) at={stop - 1e-12:.6g}", bench.delay("delay", "clock", "rise=1", target)]
            return sessions[history].step(parameters, bench.analysis(hold_window, stop), measures, ("delay",))

        def passes(history: str, slew: float, width: float) -> bool:
            if width <= 0:
                return False
            values = run(history, slew, width)
            return (logic_level(values["qend"], bench.vdd) == data and values["delay"] is not None
                    and values["delay"] <= (1 + constraint["pushout"]) * settled[history][slew])

        previous = None
        for slew in slews:
            for history in HISTORIES:
                values = run(history, slew, 1.0 + 2 * ramp(slew) / NS)
                if values["delay"] is None or logic_level(values["qend"], bench.vdd) != data:
                    raise CharError(f"{bench.cell} {bench.corner.name} pulse over {stored}: no settled write at slew "
                                    f"{slew} from a {history} start")
                settled[history][slew] = values["delay"]
            if previous is None:
                guess, width = constraint["pulse_guess"], constraint["width"]
            else:
                first = HISTORIES[0]
                guess = previous[0] + (settled[first][slew] - settled[first][previous[1]]) / NS
                width = constraint["width"] + constraint["width_per_slew"] * abs(slew - previous[1])
            searches = [lambda margin, history=history: passes(history, slew, margin) for history in HISTORIES]
            try:
                found, found_trials = bounded(searches, guess, width, constraint["walk"], constraint["resolution"])
            except SearchError as error:
                raise CharError(f"{bench.cell} {bench.corner.name} pulse over {stored} at slew {slew}: {error}") from None
            results.append(found)
            trials.append(dict(zip(HISTORIES, found_trials)))
            previous = (found, slew)
        steps = sum(session.steps for session in sessions.values())
    return {"stored": stored, "table": results, "trials": trials, "steps": steps,
            "settled": {history: {str(slew): delay / NS for slew, delay in delays.items()}
                        for history, delays in settled.items()}}


# ------------------------------------------------------------------------
# Pins: capacitance and hidden energy
# ------------------------------------------------------------------------

def passive(bench: Bench, build: Path, pin: str, level: int, held: dict, leakage_pw: float) -> dict:
    """Charge and energy of a pin edge pair that leaves Q unchanged.

    D toggles while the latch holds level. GATE closes and opens again
    with D equal to Q at level. held maps each history to its start: the
    closed latch for D, the open latch for GATE, where the rested start
    is the DC point. The energy is the larger of the two starts, and
    each start gives its own pin charges.
    """
    slews = bench.settings["index"]["slew"]
    lead = bench.settings["simulator"]["lead"] * NS
    if pin == "data":
        waves = [Wave("data", level, (1 - level, level)), Wave("clock", 0)]
    else:
        waves = [Wave("data", level), Wave("clock", 1, (0, 1))]
    # The first edge of D at level 0 rises; GATE starts high, so its first edge falls
    rising_first = (pin == "data" and level == 0)
    found, steps = {}, 0
    for history in HISTORIES:
        rows = []
        with Session(folder(build, bench.cell, bench.corner, f"passive_{pin}_{level}_{history}"),
                     bench.deck(f"{pin} edges at {level} from a {history} start", waves, held[history])) as session:
            for slew in slews:
                parameters, window, starts, stop, measures = edge_pair(bench, pin, slew, lead)
                measures += [
                    f"meas tran qlow min v(q) from={starts[0]:.6g} to={stop:.6g}",
                    f"meas tran qhigh max v(q) from={starts[0]:.6g} to={stop:.6g}",
                ]
                values = session.step(parameters, bench.analysis(window, stop), measures)
                if max(abs(values["qhigh"] - level * bench.vdd), abs(values["qlow"] - level * bench.vdd)) > 0.5 * bench.vdd:
                    raise CharError(f"{bench.cell} {bench.corner.name} {pin} edges at {level} from a {history} "
                                    f"start: Q moved")
                rows.append(edge_pair_row(bench, values, leakage_pw, starts, stop, rising_first) | {"slew": slew})
            steps += session.steps
        found[history] = rows
    return {"pin": pin, "level": level, "rows": merged_histories(found), "steps": steps}


# ------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------

def leakage(bench: Bench, build: Path, held: dict) -> dict:
    """Power from every source at the DC point of each state.

    Open states have one DC point. A held state is pinned by a source on
    DH at its rail, with .nodeset on the other nodes at the levels that a
    write leaves, because .nodeset alone let some held states fall to the
    other bit. The pinning source's own power is counted with the rest.
    """
    states = [(1, 0, 0), (1, 1, 1)] + [(0, data, stored) for data in (0, 1) for stored in (0, 1)]
    run_folder = prepare_folder(folder(build, bench.cell, bench.corner, "leakage"))
    (run_folder / "held.spice").write_text(held_copy(bench.netlist, bench.cell, "dh"))
    lines = [f"* {bench.cell} leakage at {bench.corner.name}, {bench.vdd:g} V, {bench.corner.temp:g} C",
             f".lib {models_path()} {bench.corner.section}",
             f".include {bench.netlist.resolve()}",
             f".include {(run_folder / 'held.spice').resolve()}",
             f".temp {bench.corner.temp:g}",
             ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"]
    names, pins = [], {}
    for number, (gate, data, stored) in enumerate(states):
        instance = instance_line(bench.netlist, bench.cell, bench.nets())
        pins[number] = 0.0
        if gate == 0:
            pins[number] = (1 - stored) * bench.vdd
            instance = instance.rsplit(" ", 1)[0] + f" dh {bench.cell}_held"
        lines += [f".subckt state{number}", instance,
                  f"vvdd vdd 0 {bench.vdd:g}", "vvss vss 0 0",
                  f"vdata data 0 {data * bench.vdd:g}", f"vclock clock 0 {gate * bench.vdd:g}"]
        if gate == 0:
            lines.append(f"vpin dh 0 {pins[number]:g}")
        lines += [".ends", f"x{number} state{number}"]
        if gate == 0:
            nodes = {node: value for node, value in held[(data, stored)].items() if node != "dh"}
            lines.append(".nodeset " + " ".join(f"v(x{number}.xdut.{node})={value:.6g}" for node, value in nodes.items())
                         + f" v(x{number}.q)={stored * bench.vdd:g}")
        names += [f"power{number}", f"q{number}"]
    lines += [".control", "op"]
    for number, (gate, data, stored) in enumerate(states):
        pinned = f" - {pins[number]:g} * i(v.x{number}.vpin)" if gate == 0 else ""
        lines += [f"let power{number} = -{bench.vdd:g} * i(v.x{number}.vvdd) - {data * bench.vdd:g} * i(v.x{number}.vdata)"
                  f" - {gate * bench.vdd:g} * i(v.x{number}.vclock){pinned}",
                  f"print power{number}", f"let q{number} = v(x{number}.q)", f"print q{number}"]
    lines += ["quit", ".endc", ".end"]
    deck = write_deck(run_folder, "\n".join(lines) + "\n")
    measured = parse_measurements(ngspice(run_folder, deck), names)
    rows = []
    for number, (gate, data, stored) in enumerate(states):
        if logic_level(measured[f"q{number}"], bench.vdd) != stored:
            raise CharError(f"{bench.cell} {bench.corner.name} leakage state {number}: Q is not {stored}")
        power = measured[f"power{number}"] / 1e-12
        if not power > 0:
            raise CharError(f"{bench.cell} {bench.corner.name} leakage state {number}: {power!r} pW")
        rows.append({"gate": gate, "data": data, "q": stored, "power": power})
    return {"states": rows, "steps": 1}


# ------------------------------------------------------------------------
# Plan and budget
# ------------------------------------------------------------------------

def planned_steps(settings: dict) -> dict:
    """Most simulator steps that one latch at one corner can take.

    A constraint or pulse point searches one history and tries the other
    at the answer, and searches it too where it fails there. Each search
    is counted with every outward step and its bisection to the
    resolution, from the width that its point starts with.
    """
    index = settings["index"]
    constraint = settings["constraint"]
    walk, resolution = constraint["walk"], constraint["resolution"]
    histories = len(HISTORIES)
    slews = index["constraint_slew"]
    table = len(index["slew"]) * len(index["load"]) + 1

    def searches(widths):
        return sum(histories * most_trials(width, walk, resolution) + histories - 1 for width in widths)

    order = serpentine(len(slews), len(slews))
    square = [constraint["width"]] + [
        constraint["width"] + constraint["width_per_slew"] * (abs(slews[row] - slews[last_row])
                                                              + abs(slews[column] - slews[last_column]))
        for (last_row, last_column), (row, column) in zip(order, order[1:])]
    line = [constraint["width"]] + [constraint["width"] + constraint["width_per_slew"] * abs(b - a)
                                    for a, b in zip(slews, slews[1:])]
    return {
        "settle": 7,
        "data_to_q": 2 * table,
        "gate_to_q": 2 * table,
        "setup": 2 * (searches(square) + histories * len(slews)),
        "hold": 2 * searches(square),
        "pulse": 2 * (searches(line) + histories * len(slews)),
        "passive": 4 * histories * len(index["slew"]),
        "leakage": 1,
    }


def plan(settings: dict, kind: str = "latch") -> dict:
    if kind not in KINDS:
        raise CharError(f"the characteriser has no plan for kind {kind!r}")
    return flipflop.planned_steps(settings) if kind == "flipflop" else planned_steps(settings)


def check_budget(settings: dict, kind: str = "latch") -> int:
    total = sum(plan(settings, kind).values())
    limit = settings["budget"]["steps_per_cell_corner"]
    if total > limit:
        raise CharError(f"planned {total} steps for one {kind} at one corner, over the budget of {limit} "
                        f"by {total - limit}")
    return total


# ------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------

def characterise(cells: list, corner_names: list, netlists: Path, build: Path, jobs: int, echo=print,
                 over_budget: bool = False) -> dict:
    """Reports of every cell at every corner.

    A cell whose planned steps pass the budget line is refused, unless
    over_budget is set, and then the excess is printed.
    """
    settings = load_settings()
    corners = load_corners()
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise CharError(f"unknown corner {', '.join(unknown)}")
    benches, flops = [], []
    for cell in cells:
        table = load_cell(cell)
        netlist = netlists / f"{cell}.spice"
        if not netlist.is_file():
            raise CharError(f"netlist {netlist} not found")
        try:
            check_budget(settings, table["kind"])
        except CharError as error:
            if not over_budget:
                raise
            echo(f"char {cell}: {error}")
        if table["kind"] == "flipflop":
            flipflop.check_pins(table, cell)
            flops += [flipflop.FlipFlopBench(cell, corners[name], netlist, settings) for name in corner_names]
            continue
        try:
            pins = latch_pins(table, TABLE, cell)
        except TableError as error:
            raise CharError(str(error)) from None
        for name in corner_names:
            benches.append(Bench(cell, corners[name], netlist, pins, settings))

    # Held states first, since every held session starts from them: the
    # fresh ones from real writes, then the rested ones from the DC point
    settles = [(bench, "closed", data, stored) for bench in benches for data in (0, 1) for stored in (0, 1)]
    settles += [(bench, "opened", data) for bench in benches for data in (0, 1)]
    settles += [(bench, state) for bench in flops for state in flipflop.held_states()]

    def write(item):
        if isinstance(item[0], flipflop.FlipFlopBench):
            return flipflop.settle(item[0], build, item[1])
        if item[1] == "opened":
            return opened(item[0], build, item[2])
        return settle(item[0], build, item[2], item[3])

    fresh, opens, flop_fresh = {}, {}, {}
    for item, nodes in zip(settles, run_pool(write, settles, jobs)):
        bench = item[0]
        if isinstance(bench, flipflop.FlipFlopBench):
            flop_fresh.setdefault((bench.cell, bench.corner.name), {})[item[1]] = nodes
        elif item[1] == "opened":
            opens.setdefault((bench.cell, bench.corner.name), {})[item[2]] = nodes
        else:
            fresh.setdefault((bench.cell, bench.corner.name), {})[(item[2], item[3])] = nodes

    def rested(bench):
        key = (bench.cell, bench.corner.name)
        if isinstance(bench, flipflop.FlipFlopBench):
            return flipflop.rest(bench, build, flop_fresh[key])
        return rest(bench, build, fresh[key])

    rests = dict(zip([(bench.cell, bench.corner.name) for bench in benches + flops],
                     run_pool(rested, benches + flops, jobs)))

    # Sessions; every energy waits for the leakage, which it takes off
    def leaks(parts):
        return mean([row["power"] for row in parts["leakage"]["states"]])

    work = []
    for bench in benches:
        key = (bench.cell, bench.corner.name)

        def closed(data, stored, key=key):
            return {"fresh": fresh[key][(data, stored)], "rested": rests[key][(data, stored)]}
        gate_held = {0: rests[key][(1, 0)], 1: rests[key][(0, 1)]}
        open_held = {level: {"fresh": opens[key][level], "rested": None} for level in (0, 1)}
        work += [
            (bench, "leakage", (), lambda parts, b=bench, key=key: leakage(b, build, {
                (d, s): fresh[key][(d, s)] for d in (0, 1) for s in (0, 1)})),
            (bench, "gate_to_q", ("leakage",),
             lambda parts, b=bench, h=gate_held: delay_table(b, build, "clock", h, leaks(parts))),
            (bench, "data_to_q", ("leakage",),
             lambda parts, b=bench: delay_table(b, build, "data", {}, leaks(parts))),
        ]
        work += [(bench, f"{kind}_{direction}", (),
                  lambda parts, b=bench, kind=kind, direction=direction, key=key:
                  constraint_table(b, build, kind, direction, opens[key]))
                 for kind in ("setup", "hold") for direction in ("rise", "fall")]
        work += [
            (bench, "pulse_0", (), lambda parts, b=bench, c=closed: pulse_width(b, build, 0, c(1, 0))),
            (bench, "pulse_1", (), lambda parts, b=bench, c=closed: pulse_width(b, build, 1, c(0, 1))),
            (bench, "passive_data_0", ("leakage",),
             lambda parts, b=bench, c=closed: passive(b, build, "data", 0, c(0, 0), leaks(parts))),
            (bench, "passive_data_1", ("leakage",),
             lambda parts, b=bench, c=closed: passive(b, build, "data", 1, c(1, 1), leaks(parts))),
            (bench, "passive_clock_0", ("leakage",),
             lambda parts, b=bench, h=open_held: passive(b, build, "clock", 0, h[0], leaks(parts))),
            (bench, "passive_clock_1", ("leakage",),
             lambda parts, b=bench, h=open_held: passive(b, build, "clock", 1, h[1], leaks(parts))),
        ]
    for bench in flops:
        key = (bench.cell, bench.corner.name)
        states = {"fresh": flop_fresh[key], "rested": rests[key]}
        work += [(bench, name, needs, job) for name, needs, job in flipflop.jobs(bench, build, states)]

    figures = {}

    def perform(item):
        bench, name, _, job = item
        started = time.monotonic()
        result = job(figures.get((bench.cell, bench.corner.name), {}))
        echo(f"char {bench.cell} {bench.corner.name} {name}: {result['steps']} steps, {time.monotonic() - started:.1f} s")
        return result

    # A session starts as soon as the sessions whose results it takes are done
    def ready(item):
        return all(need in figures.get((item[0].cell, item[0].corner.name), {}) for need in item[2])

    def finish(item, result):
        figures.setdefault((item[0].cell, item[0].corner.name), {})[item[1]] = result

    run_when_ready(perform, work, ready, finish, jobs)
    reports = {}
    for bench in benches + flops:
        parts = figures[(bench.cell, bench.corner.name)]
        kind = "flipflop" if bench in flops else "latch"
        parts["settle"] = {"steps": len(flipflop.held_states()) + 1 if kind == "flipflop" else 7}
        steps = sum(part["steps"] for part in parts.values())
        planned = sum(plan(settings, kind).values())
        if steps > planned:
            raise CharError(f"{bench.cell} {bench.corner.name}: {steps} steps run against {planned} planned")
        if kind == "flipflop":
            reports[(bench.cell, bench.corner.name)] = flipflop.assemble(bench, parts, steps, relative)
        else:
            reports[(bench.cell, bench.corner.name)] = assemble(bench, parts, steps)
    return reports


def assemble(bench: Bench, parts: dict, steps: int) -> dict:
    """Liberty-ready figures of one cell at one corner."""
    settings = bench.settings
    index = settings["index"]
    slews = index["constraint_slew"]
    data, enable = bench.pins["data"], bench.pins["enable"]

    def constraint(kind):
        return {"rise_constraint": parts[f"{kind}_rise"]["table"], "fall_constraint": parts[f"{kind}_fall"]["table"]}

    data_caps = {"rise": [], "fall": []}
    clock_caps = {"rise": [], "fall": []}
    for level in (0, 1):
        for row in parts[f"passive_data_{level}"]["rows"]:
            data_caps["rise"] += row["rise_capacitance"]
            data_caps["fall"] += row["fall_capacitance"]
        for row in parts[f"passive_clock_{level}"]["rows"]:
            clock_caps["rise"] += row["rise_capacitance"]
            clock_caps["fall"] += row["fall_capacitance"]
    data_caps["rise"] += parts["data_to_q"]["pin"]["rise"]
    data_caps["fall"] += parts["data_to_q"]["pin"]["fall"]

    def capacitance(caps):
        return {
            "rise_capacitance": mean(caps["rise"]), "fall_capacitance": mean(caps["fall"]),
            "rise_capacitance_range": [smallest(caps["rise"]), largest(caps["rise"])],
            "fall_capacitance_range": [smallest(caps["fall"]), largest(caps["fall"])],
            "capacitance": mean(caps["rise"] + caps["fall"]),
        }

    def hidden(pin):
        rows = [parts[f"passive_{pin}_{level}"]["rows"] for level in (0, 1)]
        return {"rise_power": [mean([rows[0][k]["rise_power"], rows[1][k]["rise_power"]]) for k in range(len(index["slew"]))],
                "fall_power": [mean([rows[0][k]["fall_power"], rows[1][k]["fall_power"]]) for k in range(len(index["slew"]))]}

    pulse = [largest([parts["pulse_0"]["table"][k], parts["pulse_1"]["table"][k]]) for k in range(len(slews))]
    leakage_rows = parts["leakage"]["states"]
    return {
        "cell": bench.cell,
        "corner": {"name": bench.corner.name, "process": bench.corner.section.removeprefix("mos_"),
                   "vdd": bench.vdd, "temp": bench.corner.temp},
        "netlist": relative(bench.netlist),
        "steps": steps,
        "index": index,
        "leakage": leakage_rows,
        "cell_leakage_power": mean([row["power"] for row in leakage_rows]),
        "pins": {data: capacitance(data_caps), enable: capacitance(clock_caps)},
        "arcs": {data: parts["data_to_q"]["tables"], enable: parts["gate_to_q"]["tables"]},
        "midpoint": {data: parts["data_to_q"]["midpoint"], enable: parts["gate_to_q"]["midpoint"]},
        "setup": constraint("setup"),
        "hold": constraint("hold"),
        "pulse": pulse,
        "hidden_power": {data: hidden("data"), enable: hidden("clock")},
        "trials": {name: parts[name]["trials"] for name in parts if "trials" in parts[name]},
        "settled": {name: parts[name]["settled"] for name in parts if "settled" in parts[name]},
    }


def relative(path: Path) -> str:
    return str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Characterise cells on their extracted netlists.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="corner name (repeatable), default tt and ss")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of CELL.spice, default build/extracted")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=pool_size())
    parser.add_argument("--over-budget", action="store_true",
                        help="run a cell whose planned steps pass the budget line, and print by how much")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        reports = characterise(args.cells, args.corner or ["tt", "ss"], args.netlists.resolve(), args.build, args.jobs,
                               over_budget=args.over_budget)
    except (CharError, SimError, SearchError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    for (cell, corner), report in reports.items():
        path = args.build / f"{cell}.{corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(report, indent=1) + "\n")
        midpoint = ", ".join(f"{pin} {key} {figure['error_pct']:+.2f} %"
                             for pin, checks in report["midpoint"].items() for key, figure in checks.items())
        print(f"char {cell} {corner}: {report['steps']} steps; mid-point table against ngspice: {midpoint}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterisation: {time.monotonic() - started:.1f} s wall, "
          f"{children.ru_utime + children.ru_stime:.1f} s CPU in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
