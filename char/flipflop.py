# ------------------------------------------------------------------------
# flipflop.py  Enhanced-scan flip-flop tables, constraints and pins
# ------------------------------------------------------------------------

from contextlib import ExitStack
from dataclasses import dataclass
from pathlib import Path

from char.search import SearchError, bounded, interpolate, largest, mean, most_trials, serpentine, smallest
from char.stimulus import (HISTORIES, NS, PF, CharError, Wave, edge, edge_pair, edge_pair_row, energy,
                           folder, held_copy, inner_nets, merged_histories, pulse, ramp, slower)
from sim.runner import (Corner, instance_line, logic_level, models_path, ngspice, parse_measurements,
                        prepare_folder, write_deck)
from sim.session import Session

CLOCK, DATA, SELECT, SELECT_BAR, SCAN_P, SCAN_N, SPLIT = "CK", "D", "SE", "SEB", "SCI_PDH", "SCI_NDH", "CNF"
OUTPUT, SCAN_OUT_P, SCAN_OUT_N = "Q", "SCO_PDH", "SCO_NDH"
INPUTS  = (CLOCK, DATA, SELECT, SELECT_BAR, SCAN_P, SCAN_N, SPLIT)
OUTPUTS = (OUTPUT, SCAN_OUT_P, SCAN_OUT_N)
SUPPLIES = ("VDD", "VSS")

# Pins that move in each constraint family, and whether each one falls
# when the family's edge rises
MOVING = {
    "data":   ((DATA, False),),
    "select": ((SELECT, False), (SELECT_BAR, True)),
    "scan":   ((SCAN_P, False), (SCAN_N, False)),
    "split":  ((SPLIT, False),),
}

# The latch that holds in a DC point: the slave while CK is low, the
# master while CK is high. Each is pinned at its DH node.
SLAVE_NODE  = "dh"
MASTER_NODE = "m_dh"


def check_pins(entry: dict, cell: str) -> None:
    wanted = set(INPUTS + OUTPUTS + SUPPLIES)
    if set(entry.get("pins", [])) != wanted:
        raise CharError(f"{cell}: a flip-flop has the pins {', '.join(INPUTS + OUTPUTS + SUPPLIES)}, "
                        f"the cell table gives {', '.join(entry.get('pins', []))}")


# ------------------------------------------------------------------------
# States and benches
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    """Input levels and stored bits S (scan state) and L (Q).

    The input that SE leaves unselected is always the complement of the
    selected one, so that a held state tells D from SCI and the states of
    different tables coincide.
    """
    ck: int = 0
    cnf: int = 0
    d: int = 0
    se: int = 0
    s: int = 0
    l: int = None

    def __post_init__(self):
        if self.l is None:
            object.__setattr__(self, "l", self.s)
        if self.l != self.s and not self.cnf:
            raise CharError(f"state {self.name}: Q differs from S while CNF is low")

    @property
    def sci(self) -> int:
        return 1 - self.d

    @property
    def name(self) -> str:
        return f"ck{self.ck}_cnf{self.cnf}_d{self.d}_se{self.se}_s{self.s}_l{self.l}"

    def inputs(self) -> dict:
        return {CLOCK: self.ck, DATA: self.d, SELECT: self.se, SELECT_BAR: 1 - self.se,
                SCAN_P: self.sci, SCAN_N: self.sci, SPLIT: self.cnf}

    def outputs(self) -> dict:
        return {OUTPUT: self.l, SCAN_OUT_P: self.s, SCAN_OUT_N: self.s}


@dataclass(frozen=True)
class Instance:
    """One copy of the cell in a deck.

    Pins in own, VDD among them, get sources of their own, so that a
    supply current can be told from the other copy's.
    """
    suffix: str = ""
    own: tuple = ()
    state: State = None

    @property
    def name(self) -> str:
        return f"xdut{self.suffix}"

    def net(self, pin: str) -> str:
        if pin in OUTPUTS or pin in self.own:
            return pin.lower() + self.suffix
        return pin.lower()


def pair(states: list, own: tuple) -> list:
    """Instances a and b of a two-copy deck."""
    return [Instance(f"_{letter}", own, state) for letter, state in zip("ab", states)]


@dataclass
class FlipFlopBench:
    cell: str
    corner: Corner
    netlist: Path
    settings: dict

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    @property
    def quick(self) -> float:
        return self.settings["index"]["slew"][0]

    def half(self) -> str:
        return f"{0.5 * self.vdd:.6g}"

    def deck(self, title: str, waves: list, instances: list, held: dict | None = None, values: dict | None = None,
             tail: tuple = ()) -> str:
        """Deck with a source for every input net and a load on every output.

        held maps an instance suffix to node voltages set by .ic.
        """
        simulator = self.settings["simulator"]
        parameters = {"load": self.settings["constraint"]["load"] * PF}
        for wave in waves:
            parameters |= wave.defaults(self.vdd)
        parameters |= values or {}

        wanted = {instance.net(pin) for instance in instances for pin in INPUTS}
        given = [wave.net for wave in waves]
        if missing := sorted(wanted - set(given)):
            raise CharError(f"{title}: no waveform for {', '.join(missing)}")
        if stray := sorted(set(given) - wanted):
            raise CharError(f"{title}: waveforms for {', '.join(stray)} drive no pin")
        if len(set(given)) != len(given):
            raise CharError(f"{title}: two waveforms drive one net")

        lines = [
            f"* {self.cell} {title} at {self.corner.name}, {self.vdd:g} V, {self.corner.temp:g} C",
            f".lib {models_path()} {self.corner.section}",
            f".include {self.netlist.resolve()}",
            f".temp {self.corner.temp:g}",
            ".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()),
            f".option {simulator['options']}",
        ]
        supplies = list(dict.fromkeys(instance.net("VDD") for instance in instances))
        lines += [f"v{net} {net} 0 {self.vdd:g}" for net in supplies] + ["vvss vss 0 0"]
        lines += [f"v{wave.net} {wave.net} 0 pwl({wave.pwl(self.vdd)})" for wave in waves]
        for instance in instances:
            lines += [f"c{instance.net(pin)} {instance.net(pin)} 0 {{load}}" for pin in OUTPUTS]
            nets = {pin: instance.net(pin) for pin in INPUTS + OUTPUTS + SUPPLIES}
            lines.append(instance_line(self.netlist, self.cell, nets, instance.name))
        for suffix, nodes in (held or {}).items():
            lines.append(".ic " + " ".join(f"v(xdut{suffix}.{node})={value:.6g}" for node, value in nodes.items()))
        lines += list(tail) + [".end"]
        return "\n".join(lines) + "\n"

    def waves(self, instances: list, moving: dict | None = None) -> list:
        """Constant sources at each instance's levels, with moving ones replaced.

        moving maps a pin to (levels after the start, timing name).
        """
        waves, seen = [], set()
        for instance in instances:
            for pin, level in instance.state.inputs().items():
                net = instance.net(pin)
                if net in seen:
                    continue
                seen.add(net)
                levels, timing = (moving or {}).get(pin, ((), ""))
                waves.append(Wave(net, level, tuple(levels), timing))
        return waves

    # Measurement lines
    def delay(self, name: str, trigger: str, trigger_edge: str, target: str, target_edge: str, after: float = 0.0) -> str:
        late = f" td={after:.6g}" if after > 0 else ""
        return (f"meas tran {name} trig v({trigger}) val={self.half()} {trigger_edge} "
                f"targ v({target}) val={self.half()}{late} {target_edge}")

    def transition(self, name: str, target: str, target_edge: str) -> str:
        low, high = f"{0.2 * self.vdd:.6g}", f"{0.8 * self.vdd:.6g}"
        first, second = (low, high) if target_edge.startswith("rise") else (high, low)
        return f"meas tran {name} trig v({target}) val={first} {target_edge} targ v({target}) val={second} {target_edge}"

    def analysis(self, window: float, stop: float) -> str:
        step = window / self.settings["simulator"]["points"]
        return f"tran {step:.6g} {stop:.6g} 0 {10 * step:.6g}"

    def window(self, slew_ns: float, load_pf: float) -> float:
        settle = self.settings["simulator"]["settle"] + self.settings["flipflop"]["settle_per_pf"] * load_pf
        return ramp(slew_ns) + settle * NS


def timed(net: str, start: int, changes: list, slew_ns: float, timing: str = "") -> tuple:
    """Wave and parameters of a source that moves to each (time, level)."""
    parameters = {}
    for number, (time, _) in enumerate(changes):
        parameters |= edge(timing or net, number, time, slew_ns)
    return Wave(net, start, tuple(level for _, level in changes), timing), parameters


# ------------------------------------------------------------------------
# Held states
# ------------------------------------------------------------------------

def settle_schedule(state: State) -> tuple:
    """Edges (ns, level), start levels and read time (ns) of the settle run of state.

    The selected input starts at the complement of L, and a CK pulse at
    1 ns writes it into L and S with CNF low, over whatever bit the
    operating point held. A pulse at 5 ns writes L over it, so that L
    and S flip. Where S differs, CNF rises, and a pulse at 9 ns writes S
    over L. The inputs go to the state's levels 2.5 ns after the last
    rising CK edge, CK ends at the state's level, and the nodes are read
    6 ns after that edge.
    """
    written = (SCAN_P, SCAN_N) if state.se else (DATA,)
    apart = state.l != state.s
    last = 9.0 if apart else 5.0
    turns = [(3.5, state.l)] + ([(8.0, state.s)] if apart else [])
    schedule = {pin: turns + [(last + 2.5, state.inputs()[pin])] for pin in written}
    clock = [(1.0, 1), (3.0, 0), (5.0, 1), (7.0, 0)] + ([(9.0, 1), (11.0, 0)] if apart else [])
    schedule |= {
        CLOCK: clock if state.ck == 0 else clock[:-1],
        SPLIT: [(7.5, 1)] if apart else [(last + 2.5, state.cnf)],
    }
    return schedule, {pin: 1 - state.l for pin in written} | {CLOCK: 0, SPLIT: 0}, last + 6.0


def settle(bench: FlipFlopBench, build: Path, state: State) -> dict:
    """Inner node voltages of a state reached by real writes, read 6 ns after the last.

    SE and SEB sit at the state's levels throughout, and the bits go in
    through the input that SE selects: D, or SCI_PDH and SCI_NDH, each
    written over its complement as settle_schedule gives. Each CK pulse
    is 2 ns high, longer than the shortest pulse that writes at ss.
    Nodes written through one pass device are left where the writes
    leave them, which differs from a DC solution.
    """
    quick = bench.quick
    final = state.inputs()
    schedule, starts, read = settle_schedule(state)
    waves, values = [], {}
    for pin in INPUTS:
        if pin in schedule:
            wave, parameters = timed(pin.lower(), starts[pin], [(time * NS, level) for time, level in schedule[pin]], quick)
            waves.append(wave)
            values |= parameters
        else:
            waves.append(Wave(pin.lower(), final[pin]))

    nets = inner_nets(bench.netlist, bench.cell)
    names = [f"node{number}" for number in range(len(nets))]
    tail = [f".meas tran {name} find v(xdut.{net}) at={read:g}n" for name, net in zip(names, nets)]
    tail += [f".meas tran end_{pin.lower()} find v({pin.lower()}) at={read:g}n" for pin in OUTPUTS]
    tail.append(f".tran 10p {read + 0.2:g}n 0 100p")
    instance = Instance(state=state)
    deck = bench.deck(f"settle {state.name}", waves, [instance], values=values, tail=tail)
    run_folder = folder(build, bench.cell, bench.corner, f"settle_{state.name}")
    measured = parse_measurements(ngspice(run_folder, write_deck(run_folder, deck)),
                                  names + [f"end_{pin.lower()}" for pin in OUTPUTS])
    for pin, level in state.outputs().items():
        if logic_level(measured[f"end_{pin.lower()}"], bench.vdd) != level:
            raise CharError(f"{bench.cell} {bench.corner.name} settle {state.name}: {pin} does not hold {level}")
    return {net: measured[name] for name, net in zip(names, nets)}


# ------------------------------------------------------------------------
# Delay tables
# ------------------------------------------------------------------------

def grid(bench: FlipFlopBench) -> list:
    index = bench.settings["index"]
    points = [(slew, load) for slew in index["slew"] for load in index["load"]]
    return points + [(bench.settings["midpoint"]["slew"], bench.settings["midpoint"]["load"])]


def tables_of(bench: FlipFlopBench, rows: list, keys: tuple, label: str) -> dict:
    """Tables over the index from the rows, and the mid-point row against them."""
    index = bench.settings["index"]
    for row in rows:
        for key in keys:
            if key.startswith(("cell", "rise_tr", "fall_tr")) and not row[key] > 0:
                raise CharError(f"{bench.cell} {bench.corner.name} {label} {key} {row[key]!r} "
                                f"at slew {row['slew']} load {row['load']}")
    midpoint = rows[-1]
    rows = rows[:-1]
    width = len(index["load"])
    tables = {key: [[row[key] for row in rows[start:start + width]] for start in range(0, len(rows), width)]
              for key in keys}
    check = {}
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = interpolate(index["slew"], index["load"], tables[key], midpoint["slew"], midpoint["load"])
        check[key] = {"table": table, "simulated": midpoint[key], "error_pct": 100 * (table - midpoint[key]) / midpoint[key]}
    return {"tables": tables, "midpoint": check}


CLOCK_STARTS = (State(d=1, s=0), State(d=0, s=1))


def clock_rows(bench: FlipFlopBench, build: Path, state: State, nodes: dict, leakage_pw: float) -> tuple:
    """Rows of CK to every output from one rested state: two rising CK edges.

    The first edge writes D over the bit that has rested, CK falls, D
    turns round, and the second edge writes it back over a bit written
    one window before. All outputs carry the load, as in sign-off's runs,
    and the energy of both edges goes to Q.
    """
    instance = Instance(state=state)
    waves = bench.waves([instance], {CLOCK: ((1, 0, 1), ""), DATA: ((1 - state.d,), "")})
    lead = bench.settings["simulator"]["lead"] * NS
    outputs = [pin.lower() for pin in OUTPUTS]
    first_way, second_way = ("rise", "fall") if state.d else ("fall", "rise")
    label = f"clock_{first_way}_first"

    rows = []
    with Session(folder(build, bench.cell, bench.corner, label),
                 bench.deck(f"CK to outputs, {first_way} first", waves, [instance], {"": nodes})) as session:
        for slew, load in grid(bench):
            window = bench.window(slew, load)
            first = lead + ramp(slew) / 2
            close = first + window
            change = close + 0.5 * NS
            second = change + 0.5 * NS + ramp(slew) / 2
            stop = second + window
            first_start, second_start = first - ramp(slew) / 2, second - ramp(slew) / 2
            parameters = (edge("ck", 0, first, slew) | edge("ck", 1, close, bench.quick)
                          | edge("ck", 2, second, slew) | edge("d", 0, change, bench.quick))
            parameters["load"] = load * PF
            measures = []
            for net in outputs:
                measures += [bench.delay(f"first_{net}", "ck", "rise=1", net, f"{first_way}=1"),
                             bench.delay(f"second_{net}", "ck", "rise=2", net, f"{second_way}=1"),
                             bench.transition(f"up_{net}", net, "rise=1"),
                             bench.transition(f"down_{net}", net, "fall=1")]
            measures += [
                f"meas tran charge_first integ i(vvdd) from={first_start:.6g} to={first_start + window:.6g}",
                f"meas tran charge_second integ i(vvdd) from={second_start:.6g} to={stop:.6g}",
            ]
            values = session.step(parameters, bench.analysis(window, stop), measures)
            charged = {"rise": load * len(OUTPUTS), "fall": 0.0}
            row = {"slew": slew, "load": load,
                   f"{first_way}_power": energy(bench, values["charge_first"], leakage_pw, window, charged[first_way]),
                   f"{second_way}_power": energy(bench, values["charge_second"], leakage_pw, stop - second_start,
                                                 charged[second_way])}
            for net in outputs:
                row |= {f"{net}_cell_{first_way}": values[f"first_{net}"] / NS,
                        f"{net}_cell_{second_way}": values[f"second_{net}"] / NS,
                        f"{net}_rise_transition": values[f"up_{net}"] / NS,
                        f"{net}_fall_transition": values[f"down_{net}"] / NS}
            rows.append(row)
        steps = session.steps
    return rows, steps


def clock_table(bench: FlipFlopBench, build: Path, held: dict, leakage_pw: float) -> dict:
    """Delay, transition and energy from the rising CK to Q, SCO_PDH and SCO_NDH.

    Two sessions start from rested states, one writing 1 first and one
    writing 0 first, so each edge is taken once over a rested bit and
    once over a bit written one window before, and each table keeps the
    slower delay and transition and the larger energy of the two.
    """
    outputs = [pin.lower() for pin in OUTPUTS]
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    found, steps = [], 0
    for state in CLOCK_STARTS:
        rows, taken = clock_rows(bench, build, state, held["rested"][state], leakage_pw)
        found.append(rows)
        steps += taken
    wanted = tuple(f"{net}_{key}" for net in outputs for key in keys) + ("rise_power", "fall_power")
    rows = [slower(list(point), wanted) for point in zip(*found)]

    result = {"tables": {}, "midpoint": {}, "steps": steps}
    for pin, net in zip(OUTPUTS, outputs):
        renamed = [{"slew": row["slew"], "load": row["load"]} | {key: row[f"{net}_{key}"] for key in keys} for row in rows]
        if pin == OUTPUT:
            for old, new in zip(renamed, rows):
                old |= {"rise_power": new["rise_power"], "fall_power": new["fall_power"]}
        part = tables_of(bench, renamed, keys + (("rise_power", "fall_power") if pin == OUTPUT else ()), f"CK to {pin}")
        result["tables"][pin] = part["tables"]
        result["midpoint"][pin] = part["midpoint"]
    return result


def settle_time(bench: FlipFlopBench, clock: dict, load: float) -> float:
    """Time in which every output settles after CK rises, at the fastest slew.

    It is four delays and five transitions of the slowest CK arc, and at
    least the least settle time of the settings.
    """
    index = bench.settings["index"]
    slowest = bench.settings["flipflop"]["least_settle"]
    for tables in clock["tables"].values():
        for edge_name in ("rise", "fall"):
            delay = interpolate(index["slew"], index["load"], tables[f"cell_{edge_name}"], index["slew"][0], load)
            transition = interpolate(index["slew"], index["load"], tables[f"{edge_name}_transition"], index["slew"][0], load)
            slowest = max(slowest, 4 * delay + 5 * transition)
    return slowest * NS


def release_fresh(bench: FlipFlopBench, build: Path, held: dict, clock: dict, leakage_pw: float,
                  turn: float | None = None) -> tuple:
    """Rows of the release just after a shift.

    Two instances hold L = S with CNF high, one at 0 and one at 1. CK
    rises and writes the other bit into S, falls one settle time later,
    and CNF falls one settle time after that, so Q rises in one instance
    and falls in the other. DH then follows DS through P9 and N9 only,
    which is slower than a release with CK high.

    D turns against S, and the scan inputs with it, halfway between the
    CK fall and the release, or turn (s) before the 50 % point of CNF,
    so the open master holds the other bit. On the extracted netlist the
    master's swing reaches the slave's nodes through the wiring, and it
    slows the release most when D turns a few hundred ps before it.
    """
    instances = pair(list(RELEASE_STATES), (DATA, SCAN_P, SCAN_N, "VDD"))
    rising, falling = instances
    waves = bench.waves(instances, {CLOCK: ((1, 0), ""), SPLIT: ((0,), "")})
    data_nets = {instance.net(pin) for instance in instances for pin in (DATA, SCAN_P, SCAN_N)}
    waves = [Wave(wave.net, wave.start, (1 - wave.start,), "d") if wave.net in data_nets else wave
             for wave in waves]
    lead = bench.settings["simulator"]["lead"] * NS

    rows = []
    with Session(folder(build, bench.cell, bench.corner, release_name("fresh", turn)),
                 bench.deck("CNF to Q after a shift", waves, instances,
                            {instance.suffix: held[instance.state] for instance in instances})) as session:
        for slew, load in grid(bench):
            settle = settle_time(bench, clock, load)
            clock_down = lead + settle
            release = clock_down + settle + ramp(slew) / 2
            parameters = (edge("ck", 0, lead, bench.quick) | edge("ck", 1, clock_down, bench.quick)
                          | edge("d", 0, clock_down + settle / 2 if turn is None else release - turn, bench.quick)
                          | edge("cnf", 0, release, slew))
            values = release_step(bench, session, instances, parameters, slew, load, release, leakage_pw)
            rows.append(values | {"settle": settle / NS})
        steps = session.steps
    return rows, steps


def release_step(bench: FlipFlopBench, session: Session, instances: list, parameters: dict, slew: float, load: float,
                 release: float, leakage_pw: float) -> dict:
    """One row of CNF to Q: instance a's Q rises and instance b's falls at release."""
    rising, falling = instances
    window = bench.window(slew, load)
    start = release - ramp(slew) / 2
    stop = release + window
    parameters = parameters | {"load": load * PF}
    measures = [
        bench.delay("delay_rise", "cnf", "fall=1", rising.net(OUTPUT), "rise=1", start),
        bench.delay("delay_fall", "cnf", "fall=1", falling.net(OUTPUT), "fall=1", start),
        bench.transition("slew_rise", rising.net(OUTPUT), "rise=1"),
        bench.transition("slew_fall", falling.net(OUTPUT), "fall=1"),
    ]
    for instance in instances:
        supply, scan = instance.net("VDD"), instance.net(SCAN_OUT_P)
        measures += [
            f"meas tran shifted{instance.suffix} find v({scan}) at={start:.6g}",
            f"meas tran charge{instance.suffix} integ i(v{supply}) from={start:.6g} to={stop:.6g}",
        ]
    values = session.step(parameters, bench.analysis(window, stop), measures)
    for instance, after in zip(instances, (1, 0)):
        if logic_level(values[f"shifted{instance.suffix}"], bench.vdd) != after:
            raise CharError(f"{bench.cell} {bench.corner.name} CNF to Q: S is not {after} in instance "
                            f"{instance.name} at the release, slew {slew} load {load}")
    return {"slew": slew, "load": load,
            "cell_rise": values["delay_rise"] / NS, "cell_fall": values["delay_fall"] / NS,
            "rise_transition": values["slew_rise"] / NS, "fall_transition": values["slew_fall"] / NS,
            "rise_power": energy(bench, values[f"charge{rising.suffix}"], leakage_pw, stop - start, load),
            "fall_power": energy(bench, values[f"charge{falling.suffix}"], leakage_pw, stop - start)}


def release_name(history: str, turn: float | None) -> str:
    """Name of a release session: its history, and when D turns if it does."""
    return f"release_{history}" if turn is None else f"release_{history}_turn_{round(turn / NS * 1e3)}ps"


def release_turns(bench: FlipFlopBench) -> list:
    """Times (s) before the 50 % point of CNF at which D turns against S in the release sessions."""
    return [turn * NS for turn in bench.settings["flipflop"]["data_turns"]]


def release_names(bench: FlipFlopBench) -> list:
    """Every release session: each history with D steady, and the fresh one with each turn of D."""
    return ([release_name(history, None) for history in HISTORIES]
            + [release_name("fresh", turn) for turn in release_turns(bench)])


# States at the release after a shift: CK low, CNF high, S shifted in,
# L still the old bit, and D and SCI turned against S
SHIFTED_STATES = (State(cnf=1, d=0, s=1, l=0), State(cnf=1, d=1, s=0, l=1))

def release_rested(bench: FlipFlopBench, build: Path, held: dict, leakage_pw: float) -> tuple:
    """Rows of the release once the shifted S has rested.

    The instances start where release_fresh leaves them at the release,
    at their DC point with L held on DH, and only CNF moves.
    """
    instances = pair(list(SHIFTED_STATES), (DATA, SCAN_P, SCAN_N, "VDD"))
    waves = bench.waves(instances, {SPLIT: ((0,), "")})
    lead = bench.settings["simulator"]["lead"] * NS

    rows = []
    with Session(folder(build, bench.cell, bench.corner, release_name("rested", None)),
                 bench.deck("CNF to Q from rest", waves, instances,
                            {instance.suffix: held[instance.state] for instance in instances})) as session:
        for slew, load in grid(bench):
            release = lead + ramp(slew) / 2
            rows.append(release_step(bench, session, instances, edge("cnf", 0, release, slew), slew, load, release,
                                     leakage_pw))
        steps = session.steps
    return rows, steps


RELEASE_DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RELEASE_ENERGIES = ("rise_power", "fall_power")


def release_table(bench: FlipFlopBench, parts: dict) -> dict:
    """Delay, transition and energy from the falling CNF to Q, with CK low.

    parts holds the rows of every release session. Each delay and
    transition is the slowest of a release once the shifted bit has
    rested and a release just after a shift, with D steady and with D
    turning at every time of release_turns. The energy is the larger of
    the two with D steady, because a D edge inside the window would add
    the energy of the master's write. A rested release with D turning is
    not run: with both starts, none came more than 0.1 % above the
    slowest fresh one at any point at tt or ss.
    """
    names = release_names(bench)
    if missing := [name for name in names if name not in parts]:
        raise CharError(f"{bench.cell} {bench.corner.name} CNF to Q: no rows of {', '.join(missing)}")
    steady = [parts[release_name(history, None)]["rows"] for history in HISTORIES]
    turned = [parts[release_name("fresh", turn)]["rows"] for turn in release_turns(bench)]
    rows = []
    for points in zip(*steady, *turned):
        row = slower(list(points), RELEASE_DELAYS)
        row |= {key: slower(list(points[:len(steady)]), (key,))[key] for key in RELEASE_ENERGIES}
        rows.append(row)
    part = tables_of(bench, rows, RELEASE_DELAYS + RELEASE_ENERGIES, "CNF to Q")
    return {"tables": {OUTPUT: part["tables"]}, "midpoint": {OUTPUT: part["midpoint"]}, "steps": 0}


# ------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    family: str      # data, select, scan or split
    kind: str        # setup or hold
    direction: str   # rise or fall, of the first pin of the family

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.family}_{self.direction}"

    @property
    def start(self) -> int:
        return 0 if self.direction == "rise" else 1

    def instances(self) -> list:
        """Instances with their initial states and the bit that each must store.

        Each instance starts with S opposite to the bit that the clock
        edge must store, so that S visibly switches. Select and split
        store either level, each in its own instance.
        """
        start = self.start
        if self.family == "data":
            stored = 1 - start if self.kind == "setup" else start
            return [(Instance(state=State(d=start, s=1 - stored)), stored)]
        if self.family == "scan":
            stored = 1 - start if self.kind == "setup" else start
            return [(Instance(state=State(d=1 - start, se=1, s=1 - stored)), stored)]
        found = []
        for stored in (0, 1):
            if self.family == "select":
                # The input chosen by SE at the edge holds the bit, the other its complement
                chosen_scan = (1 - start if self.kind == "setup" else start) == 1
                data = 1 - stored if chosen_scan else stored
                state = State(d=data, se=start, s=1 - stored)
            else:
                state = State(d=stored, s=1 - stored)
            found.append((Instance(suffix=f"_{'ab'[stored]}", own=(DATA, SCAN_P, SCAN_N), state=state), stored))
        return found

    def outcome(self, state: State, stored: int) -> dict:
        """Final output levels after the clock edge and the constrained edge."""
        held = self.family == "split" and self.kind == "setup"
        return {OUTPUT: state.l if held else stored, SCAN_OUT_P: stored, SCAN_OUT_N: stored}


def captures(values: dict, instances: list, expected: list, settled: dict, vdd: float, constraint: dict) -> bool:
    """Whether every instance ends at its expected outputs in time.

    An output that switches must cross half VDD within pushout of its
    settled delay, and one that stays must not move more than glitch of
    VDD towards the other rail.
    """
    for instance, levels in zip(instances, expected):
        for pin in OUTPUTS:
            net = instance.net(pin)
            if logic_level(values[f"end_{net}"], vdd) != levels[pin]:
                return False
            if levels[pin] != instance.state.outputs()[pin]:
                delay = values[f"delay_{net}"]
                if delay is None or delay > (1 + constraint["pushout"]) * settled[net]:
                    return False
            else:
                moved = values[f"high_{net}"] if levels[pin] == 0 else vdd - values[f"low_{net}"]
                if moved > constraint["glitch"] * vdd:
                    return False
    return True


def constraint_table(bench: FlipFlopBench, build: Path, case: Case, held: dict) -> dict:
    """Setup or hold of one constrained edge against the rising CK.

    setup: the pins move before CK rises by the margin. hold: they move
    after it. Every instance must end with its outputs at the stored bit
    (Q keeps L for a setup of CNF), with each switching output's CK delay
    at most pushout above its settled value and each other output never
    moving more than glitch of VDD towards the opposite level. A margin
    must pass from a fresh and from a rested start, each against the
    settled delays of its own start, taken with the pins moved far from
    a CK edge at the same time as in every other run of that start.
    """
    constraint = bench.settings["constraint"]
    guesses = bench.settings["flipflop"]
    slews = bench.settings["index"]["constraint_slew" if case.family == "data" else "pair_slew"]
    simulator = bench.settings["simulator"]
    lead = simulator["lead"] * NS + ramp(max(slews))
    hold_window = simulator["hold_window"] * NS
    far = 1.0 + 2 * ramp(max(slews)) / NS

    instances = case.instances()
    moving = {pin: ((1 - case.start if not inverted else case.start,), "move") for pin, inverted in MOVING[case.family]}
    waves = bench.waves([instance for instance, _ in instances], moving | {CLOCK: ((1,), "")})
    expected = [case.outcome(instance.state, stored) for instance, stored in instances]

    results = [[None] * len(slews) for _ in slews]
    trials = [[None] * len(slews) for _ in slews]
    settled = {history: {} for history in HISTORIES}
    with ExitStack() as stack:
        sessions = {history: stack.enter_context(Session(
            folder(build, bench.cell, bench.corner, f"{case.name}_{history}"),
            bench.deck(f"{case.name.replace('_', ' ')} from a {history} start", waves,
                       [instance for instance, _ in instances],
                       {instance.suffix: held[history][instance.state] for instance, _ in instances})))
            for history in HISTORIES}

        def run(history: str, pin_slew: float, clock_slew: float, margin: float) -> dict:
            # The CK edge sits at one time in every run of a start, the
            # settled one among them, so that each delay is judged against
            # a settled delay of the same history
            if case.kind == "setup":
                clock_middle = lead + far * NS
                pin_middle = clock_middle - margin * NS
            else:
                clock_middle, pin_middle = lead, lead + margin * NS
            if min(pin_middle - ramp(pin_slew) / 2, clock_middle - ramp(clock_slew) / 2) <= 0:
                raise SearchError(f"margin {margin!r} ns puts an edge before the start")
            first = min(pin_middle - ramp(pin_slew) / 2, clock_middle - ramp(clock_slew) / 2)
            stop = max(pin_middle, clock_middle) + ramp(max(slews)) + hold_window
            parameters = edge("move", 0, pin_middle, pin_slew) | edge("ck", 0, clock_middle, clock_slew)
            measures = []
            optional = []
            for (instance, _), levels in zip(instances, expected):
                for pin in OUTPUTS:
                    net = instance.net(pin)
                    measures.append(f"meas tran end_{net} find v({net}) at={stop - 1e-12:.6g}")
                    if levels[pin] != instance.state.outputs()[pin]:
                        target = "rise=1" if levels[pin] else "fall=1"
                        measures.append(bench.delay(f"delay_{net}", "ck", "rise=1", net, target,
                                                    clock_middle - ramp(clock_slew) / 2))
                        optional.append(f"delay_{net}")
                    else:
                        measures += [f"meas tran low_{net} min v({net}) from={first:.6g} to={stop:.6g}",
                                     f"meas tran high_{net} max v({net}) from={first:.6g} to={stop:.6g}"]
            return sessions[history].step(parameters, bench.analysis(hold_window, stop), measures, tuple(optional))

        def judge(history: str, pin_slew: float, clock_slew: float, margin: float) -> bool:
            values = run(history, pin_slew, clock_slew, margin)
            return captures(values, [instance for instance, _ in instances], expected, settled[history][clock_slew],
                            bench.vdd, constraint)

        previous = None
        for row, column in serpentine(len(slews), len(slews)):
            pin_slew, clock_slew = slews[row], slews[column]
            for history in HISTORIES:
                if clock_slew in settled[history]:
                    continue
                values = run(history, pin_slew, clock_slew, far)
                settled[history][clock_slew] = {}
                for (instance, _), levels in zip(instances, expected):
                    for pin in OUTPUTS:
                        net = instance.net(pin)
                        if logic_level(values[f"end_{net}"], bench.vdd) != levels[pin]:
                            raise CharError(f"{bench.cell} {bench.corner.name} {case.name}: {pin} of instance "
                                            f"{instance.name} is wrong at the settled margin from a {history} start, "
                                            f"CK slew {clock_slew}")
                        if f"delay_{net}" in values:
                            if values[f"delay_{net}"] is None:
                                raise CharError(f"{bench.cell} {bench.corner.name} {case.name}: no settled delay "
                                                f"of {pin} from a {history} start, CK slew {clock_slew}")
                            settled[history][clock_slew][net] = values[f"delay_{net}"]

            guess, width = point_start(bench, case, slews, results, previous, (row, column))
            searches = [lambda margin, history=history: judge(history, pin_slew, clock_slew, margin)
                        for history in HISTORIES]
            try:
                results[row][column], found = bounded(searches, guess, width, constraint["walk"],
                                                      constraint["resolution"])
            except SearchError as error:
                raise CharError(f"{bench.cell} {bench.corner.name} {case.name} at slews {case.family} {pin_slew} "
                                f"CK {clock_slew}: {error}") from None
            trials[row][column] = dict(zip(HISTORIES, found))
            previous = (row, column)
        steps = sum(session.steps for session in sessions.values())

    return {"case": case.name, "table": results, "trials": trials, "steps": steps,
            "settled": {history: {str(slew): {net: delay / NS for net, delay in delays.items()}
                                  for slew, delays in found_delays.items()}
                        for history, found_delays in settled.items()}}


def point_start(bench: FlipFlopBench, case: Case, slews: list, results: list, previous, point: tuple) -> tuple:
    """Guess and width of a constraint search: the settings' guess first, then the neighbour's result."""
    constraint = bench.settings["constraint"]
    if previous is None:
        return bench.settings["flipflop"][f"{case.kind}_guess"][case.family], constraint["width"]
    (last_row, last_column), (row, column) = previous, point
    return results[last_row][last_column], constraint["width"] + constraint["width_per_slew"] * (
        abs(slews[row] - slews[last_row]) + abs(slews[column] - slews[last_column]))


# ------------------------------------------------------------------------
# Pulse width of CK
# ------------------------------------------------------------------------

def pulse_table(bench: FlipFlopBench, build: Path, polarity: str, held: dict) -> dict:
    """Shortest high or low CK pulse, 50 % to 50 %, that stores D over S.

    Two instances store 1 over 0 and 0 over 1, from a fresh and from a
    rested start. Every output must take the new bit with a delay from
    the rising CK at most pushout above that of a long pulse from the
    same start, whose rising edge comes at the same time.
    """
    constraint = bench.settings["constraint"]
    slews = bench.settings["index"]["constraint_slew"]
    simulator = bench.settings["simulator"]
    lead = simulator["lead"] * NS + ramp(max(slews))
    hold_window = simulator["hold_window"] * NS
    high = polarity == "high"
    level = "peak" if high else "trough"
    instances = pair([State(ck=0 if high else 1, d=1, s=0), State(ck=0 if high else 1, d=0, s=1)],
                     (DATA, SCAN_P, SCAN_N))
    waves = bench.waves(instances, {CLOCK: ((level, 0) if high else (level, 1), "")})
    expected = [{pin: instance.state.d for pin in OUTPUTS} for instance in instances]
    longest = (bench.settings["flipflop"]["long_pulse"] + 2 * ramp(max(slews)) / NS) * NS

    results, trials = [], []
    settled = {history: {} for history in HISTORIES}
    with ExitStack() as stack:
        sessions = {history: stack.enter_context(Session(
            folder(build, bench.cell, bench.corner, f"pulse_{polarity}_{history}"),
            bench.deck(f"{polarity} CK pulse from a {history} start", waves, instances,
                       {instance.suffix: held[history][instance.state] for instance in instances})))
            for history in HISTORIES}

        def run(history: str, slew: float, width: float) -> dict:
            # The rising CK edge, from which the delays run, sits at one
            # time in every run of a start: the opening edge of a high
            # pulse, the closing edge of a low one
            rising = lead if high else lead + longest
            opening, closing = (rising, rising + width * NS) if high else (rising - width * NS, rising)
            if opening - ramp(slew) / 2 <= 0:
                raise SearchError(f"a low pulse of {width!r} ns opens before the start")
            stop = closing + ramp(slew) + hold_window
            parameters = pulse(opening, closing, slew, bench.vdd, "ck", level)
            if not high:
                parameters[level] = bench.vdd - parameters[level]
            measures = []
            for instance in instances:
                stored = instance.state.d
                for pin in OUTPUTS:
                    net = instance.net(pin)
                    measures += [f"meas tran end_{net} find v({net}) at={stop - 1e-12:.6g}",
                                 bench.delay(f"delay_{net}", "ck", "rise=1", net, "rise=1" if stored else "fall=1")]
            optional = tuple(f"delay_{instance.net(pin)}" for instance in instances for pin in OUTPUTS)
            return sessions[history].step(parameters, bench.analysis(hold_window, stop), measures, optional)

        previous = None
        long = {"pushout": 0.0, "glitch": 0.0}
        for slew in slews:
            for history in HISTORIES:
                values = run(history, slew, bench.settings["flipflop"]["long_pulse"] + 2 * ramp(slew) / NS)
                infinite = {instance.net(pin): float("inf") for instance in instances for pin in OUTPUTS}
                if not captures(values, instances, expected, infinite, bench.vdd, long):
                    raise CharError(f"{bench.cell} {bench.corner.name} {polarity} CK pulse: no settled write at slew "
                                    f"{slew} from a {history} start")
                settled[history][slew] = {net: values[f"delay_{net}"] for net in infinite}
            if previous is None:
                guess, width = bench.settings["flipflop"]["pulse_guess"][polarity], constraint["width"]
            else:
                guess = previous[0]
                width = constraint["width"] + constraint["width_per_slew"] * abs(slew - previous[1])
            searches = [lambda width, history=history: width > 0 and captures(
                run(history, slew, width), instances, expected, settled[history][slew], bench.vdd, constraint)
                for history in HISTORIES]
            try:
                found, found_trials = bounded(searches, guess, width, constraint["walk"], constraint["resolution"])
            except SearchError as error:
                raise CharError(f"{bench.cell} {bench.corner.name} {polarity} CK pulse at slew {slew}: {error}") from None
            results.append(found)
            trials.append(dict(zip(HISTORIES, found_trials)))
            previous = (found, slew)
        steps = sum(session.steps for session in sessions.values())
    return {"polarity": polarity, "table": results, "trials": trials, "steps": steps,
            "settled": {history: {str(slew): {net: delay / NS for net, delay in delays.items()}
                                  for slew, delays in found_delays.items()}
                        for history, found_delays in settled.items()}}


# ------------------------------------------------------------------------
# Pins: capacitance and hidden energy
# ------------------------------------------------------------------------

def passive(bench: FlipFlopBench, build: Path, pin: str, level: int, held: dict, leakage_pw: float) -> dict:
    """Charge and energy of an edge pair on CK or D that leaves every output.

    CK rises and falls with D equal to S. D toggles while CK is low, so
    the master follows it and the slave holds. Each edge pair runs from
    a fresh and from a rested start: the energy is the larger of the two
    and each start gives its own pin charges.
    """
    slews = bench.settings["index"]["slew"]
    lead = bench.settings["simulator"]["lead"] * NS
    state = State(d=level, s=level)
    instance = Instance(state=state)
    net = pin.lower()
    start = state.inputs()[pin]
    waves = bench.waves([instance], {pin: ((1 - start, start), "")})
    rising_first = start == 0
    found, steps = {}, 0
    for history in HISTORIES:
        rows = []
        with Session(folder(build, bench.cell, bench.corner, f"passive_{net}_{level}_{history}"),
                     bench.deck(f"{pin} edges at {level} from a {history} start", waves, [instance],
                                {"": held[history][state]})) as session:
            for slew in slews:
                parameters, window, starts, stop, measures = edge_pair(bench, net, slew, lead)
                for output in OUTPUTS:
                    measures += [f"meas tran low_{output.lower()} min v({output.lower()}) from={starts[0]:.6g} to={stop:.6g}",
                                 f"meas tran high_{output.lower()} max v({output.lower()}) from={starts[0]:.6g} to={stop:.6g}"]
                values = session.step(parameters, bench.analysis(window, stop), measures)
                for output in OUTPUTS:
                    extremes = (values[f"low_{output.lower()}"], values[f"high_{output.lower()}"])
                    if max(abs(value - level * bench.vdd) for value in extremes) > 0.5 * bench.vdd:
                        raise CharError(f"{bench.cell} {bench.corner.name} {pin} edges at {level} from a {history} "
                                        f"start: {output} moved")
                rows.append(edge_pair_row(bench, values, leakage_pw, starts, stop, rising_first) | {"slew": slew})
            steps += session.steps
        found[history] = rows
    return {"pin": pin, "level": level, "rows": merged_histories(found), "steps": steps}


PIN_SEQUENCE = (SELECT, SCAN_P, SPLIT, DATA)


def pin_charges(bench: FlipFlopBench, build: Path, state: State, held: dict) -> dict:
    """Charge over swing of every input but CK, each toggled in turn at the quick slew.

    The pairs move together. No edge changes an output: SE and D move
    only the master or the selector, and CNF moves with L equal to S.
    """
    lead = bench.settings["simulator"]["lead"] * NS
    gap = bench.window(bench.quick, 0.0) / 2
    instance = Instance(state=state)
    levels = state.inputs()
    moving = {}
    for pin in INPUTS:
        if pin != CLOCK:
            moving[pin] = ((1 - levels[pin], levels[pin]), next(first for first in PIN_SEQUENCE
                                                                  if first in (pin, partner(pin))).lower())
    waves = bench.waves([instance], moving)
    with Session(folder(build, bench.cell, bench.corner, f"pins_ck{state.ck}"),
                 bench.deck(f"input edges with CK at {state.ck}", waves, [instance],
                            {"": held["fresh"][state]})) as session:
        parameters, measures, windows = {}, [], []
        time = lead
        for first in PIN_SEQUENCE:
            for number in (0, 1):
                middle = time + ramp(bench.quick) / 2
                parameters |= edge(first.lower(), number, middle, bench.quick)
                windows.append((first, number, time, time + gap))
                time += gap
        stop = time
        for first, number, begin, end in windows:
            for pin in (first, partner(first)) if partner(first) else (first,):
                measures.append(f"meas tran q_{pin.lower()}_{number} integ i(v{pin.lower()}) from={begin:.6g} to={end:.6g}")
        for output in OUTPUTS:
            measures += [f"meas tran low_{output.lower()} min v({output.lower()}) from={lead:.6g} to={stop:.6g}",
                         f"meas tran high_{output.lower()} max v({output.lower()}) from={lead:.6g} to={stop:.6g}"]
        values = session.step(parameters, bench.analysis(gap, stop), measures)
        steps = session.steps
    for output, level in state.outputs().items():
        extremes = (values[f"low_{output.lower()}"], values[f"high_{output.lower()}"])
        if max(abs(value - level * bench.vdd) for value in extremes) > 0.5 * bench.vdd:
            raise CharError(f"{bench.cell} {bench.corner.name} input edges with CK at {state.ck}: {output} moved")
    charges = {}
    for pin in INPUTS:
        if pin == CLOCK:
            continue
        first, second = (values[f"q_{pin.lower()}_{number}"] / bench.vdd / PF for number in (0, 1))
        rising_first = levels[pin] == 0
        charges[pin] = {"rise": -(first if rising_first else second), "fall": second if rising_first else first}
    return {"state": state.name, "charges": charges, "steps": steps}


def partner(pin: str) -> str:
    return {SELECT: SELECT_BAR, SELECT_BAR: SELECT, SCAN_P: SCAN_N, SCAN_N: SCAN_P}.get(pin, "")


# ------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------

LEAKAGE_STATES = tuple(State(ck=ck, d=d, s=s) for ck in (0, 1) for d in (0, 1) for s in (0, 1))


def leakage(bench: FlipFlopBench, build: Path, held: dict) -> dict:
    """Power from every source at the DC point of each held state with CNF low.

    The holding latch is pinned by a source at its DH node, the slave's
    while CK is low and the master's while CK is high, with .nodeset on
    the other nodes at the levels of a real write. The pinning source's
    own power is counted. CNF high is left out, because DH then floats
    and has no DC point.
    """
    run_folder = folder(build, bench.cell, bench.corner, "leakage")
    run_folder.mkdir(parents=True, exist_ok=True)
    copies = {0: (SLAVE_NODE, f"{bench.cell}_slave_held"), 1: (MASTER_NODE, f"{bench.cell}_master_held")}
    for node, name in copies.values():
        (run_folder / f"{name}.spice").write_text(held_copy(bench.netlist, bench.cell, node, name))
    lines = [f"* {bench.cell} leakage at {bench.corner.name}, {bench.vdd:g} V, {bench.corner.temp:g} C",
             f".lib {models_path()} {bench.corner.section}",
             f".include {bench.netlist.resolve()}"]
    lines += [f".include {(run_folder / f'{name}.spice').resolve()}" for _, name in copies.values()]
    lines += [f".temp {bench.corner.temp:g}", ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"]
    names, pinned = [], {}
    for number, state in enumerate(LEAKAGE_STATES):
        node, name = copies[state.ck]
        pinned[number] = (1 - state.s) * bench.vdd
        nets = {pin: pin.lower() for pin in INPUTS + OUTPUTS} | {"VDD": "vdd", "VSS": "vss"}
        instance = instance_line(bench.netlist, bench.cell, nets).rsplit(" ", 1)[0] + f" {node}_pin {name}"
        lines += [f".subckt state{number}", instance, f"vvdd vdd 0 {bench.vdd:g}", "vvss vss 0 0",
                  f"vpin {node}_pin 0 {pinned[number]:g}"]
        lines += [f"v{pin.lower()} {pin.lower()} 0 {level * bench.vdd:g}" for pin, level in state.inputs().items()]
        lines += [".ends", f"x{number} state{number}"]
        nodes = {net: value for net, value in held["fresh"][state].items() if net != node}
        lines.append(".nodeset " + " ".join(f"v(x{number}.xdut.{net})={value:.6g}" for net, value in nodes.items())
                     + " " + " ".join(f"v(x{number}.{pin.lower()})={level * bench.vdd:g}"
                                      for pin, level in state.outputs().items()))
        names += [f"power{number}"] + [f"out{number}_{pin.lower()}" for pin in OUTPUTS]
    lines += [".control", "op"]
    for number, state in enumerate(LEAKAGE_STATES):
        sources = [f"- {bench.vdd:g} * i(v.x{number}.vvdd)", f"- {pinned[number]:g} * i(v.x{number}.vpin)"]
        sources += [f"- {level * bench.vdd:g} * i(v.x{number}.v{pin.lower()})" for pin, level in state.inputs().items()]
        lines += [f"let power{number} = {' '.join(sources)}", f"print power{number}"]
        for pin in OUTPUTS:
            lines += [f"let out{number}_{pin.lower()} = v(x{number}.{pin.lower()})", f"print out{number}_{pin.lower()}"]
    lines += ["quit", ".endc", ".end"]
    measured = parse_measurements(ngspice(run_folder, write_deck(run_folder, "\n".join(lines) + "\n")), names)
    rows = []
    for number, state in enumerate(LEAKAGE_STATES):
        for pin, level in state.outputs().items():
            if logic_level(measured[f"out{number}_{pin.lower()}"], bench.vdd) != level:
                raise CharError(f"{bench.cell} {bench.corner.name} leakage {state.name}: {pin} is not {level}")
        power = measured[f"power{number}"] / 1e-12
        if not power > 0:
            raise CharError(f"{bench.cell} {bench.corner.name} leakage {state.name}: {power!r} pW")
        rows.append({"levels": state.inputs() | state.outputs(), "power": power})
    return {"states": rows, "steps": 1}


# ------------------------------------------------------------------------
# Plan and budget
# ------------------------------------------------------------------------

CASES = tuple(Case(family, kind, direction) for family in ("data", "scan", "select") for kind in ("setup", "hold")
              for direction in ("rise", "fall")) + tuple(Case("split", kind, "rise") for kind in ("setup", "hold"))
PULSES = ("high", "low")
PIN_STATES = (State(ck=0, d=0, s=0), State(ck=1, d=1, s=0))


def jobs(bench: FlipFlopBench, build: Path, held: dict) -> list:
    """(name, the sessions that it needs, job) of every session of one cell at one corner.

    held maps each history to the node voltages of every held state. A
    job takes the results of the cell and corner so far; every energy
    waits for the leakage, which it takes off.
    """
    def leaks(parts):
        return mean([row["power"] for row in parts["leakage"]["states"]])

    def rows_of(found):
        return {"rows": found[0], "steps": found[1]}

    work = [("leakage", (), lambda parts: leakage(bench, build, held)),
            ("clock_to_outputs", ("leakage",), lambda parts: clock_table(bench, build, held, leaks(parts))),
            ("release_fresh", ("clock_to_outputs", "leakage"),
             lambda parts: rows_of(release_fresh(bench, build, held["fresh"], parts["clock_to_outputs"],
                                                 leaks(parts)))),
            ("release_rested", ("leakage",),
             lambda parts: rows_of(release_rested(bench, build, held["rested"], leaks(parts))))]
    work += [(release_name("fresh", turn), ("clock_to_outputs", "leakage"),
              lambda parts, turn=turn: rows_of(release_fresh(bench, build, held["fresh"], parts["clock_to_outputs"],
                                                             leaks(parts), turn)))
             for turn in release_turns(bench)]
    work += [("release_to_q", tuple(release_names(bench)), lambda parts: release_table(bench, parts))]
    work += [(case.name, (), lambda parts, case=case: constraint_table(bench, build, case, held)) for case in CASES]
    work += [(f"pulse_{polarity}", (), lambda parts, polarity=polarity: pulse_table(bench, build, polarity, held))
             for polarity in PULSES]
    work += [(f"passive_{pin.lower()}_{level}", ("leakage",),
              lambda parts, pin=pin, level=level: passive(bench, build, pin, level, held, leaks(parts)))
             for pin in (CLOCK, DATA) for level in (0, 1)]
    work += [(f"pins_ck{state.ck}", (), lambda parts, state=state: pin_charges(bench, build, state, held))
             for state in PIN_STATES]
    return work


RELEASE_STATES = (State(cnf=1, d=1, s=0), State(cnf=1, d=0, s=1))


def held_states() -> list:
    """Every state that a session or the leakage run starts from, each once."""
    states = list(CLOCK_STARTS) + list(RELEASE_STATES) + list(SHIFTED_STATES)
    for case in CASES:
        states += [instance.state for instance, _ in case.instances()]
    states += [State(ck=0 if polarity == "high" else 1, d=d, s=1 - d) for polarity in PULSES for d in (0, 1)]
    states += [State(d=level, s=level) for level in (0, 1)]
    states += list(PIN_STATES) + list(LEAKAGE_STATES)
    return list(dict.fromkeys(states))


def pinned(state: State) -> dict:
    """Nodes held by a source at the DC point of a state, with the bit that each holds.

    With CK low the slave holds: DS carries S and DH carries L. With CK
    high the master holds on M_DH.
    """
    if state.ck:
        return {MASTER_NODE: 1 - state.s}
    return {"ds": 1 - state.s, SLAVE_NODE: 1 - state.l}


def rest(bench: FlipFlopBench, build: Path, fresh: dict) -> dict:
    """Node voltages of every held state at its DC point, where PDH and NDH have stopped moving.

    One operating point holds every state, each with the nodes that
    pinned names held at their rails by sources and .nodeset elsewhere at
    the levels of a real write. The pinned nodes keep their rail values.
    """
    run_folder = prepare_folder(folder(build, bench.cell, bench.corner, "rest"))
    nets = inner_nets(bench.netlist, bench.cell)
    states = list(fresh)
    lines = [f"* {bench.cell} rested states at {bench.corner.name}, {bench.vdd:g} V, {bench.corner.temp:g} C",
             f".lib {models_path()} {bench.corner.section}",
             f".include {bench.netlist.resolve()}",
             f".temp {bench.corner.temp:g}", ".option klu abstol=1e-12 vntol=1e-7 itl1=1000"]
    copies = {}
    for state in states:
        nodes = tuple(pinned(state))
        if nodes not in copies:
            copies[nodes] = f"{bench.cell}_pin_{'_'.join(nodes)}"
            (run_folder / f"{copies[nodes]}.spice").write_text(held_copy(bench.netlist, bench.cell, nodes, copies[nodes]))
            lines.append(f".include {(run_folder / f'{copies[nodes]}.spice').resolve()}")
    names = []
    for number, state in enumerate(states):
        held = pinned(state)
        ports = {pin: pin.lower() for pin in INPUTS + OUTPUTS} | {"VDD": "vdd", "VSS": "vss"}
        instance = instance_line(bench.netlist, bench.cell, ports).rsplit(" ", 1)[0]
        instance += "".join(f" {node}_pin" for node in held) + f" {copies[tuple(held)]}"
        lines += [f".subckt state{number}", instance, f"vvdd vdd 0 {bench.vdd:g}", "vvss vss 0 0"]
        lines += [f"vpin_{node} {node}_pin 0 {bit * bench.vdd:g}" for node, bit in held.items()]
        lines += [f"v{pin.lower()} {pin.lower()} 0 {level * bench.vdd:g}" for pin, level in state.inputs().items()]
        lines += [".ends", f"x{number} state{number}"]
        guesses = [f"v(x{number}.xdut.{net})={value:.6g}" for net, value in fresh[state].items() if net not in held]
        guesses += [f"v(x{number}.{pin.lower()})={level * bench.vdd:g}" for pin, level in state.outputs().items()]
        lines.append(".nodeset " + " ".join(guesses))
    lines += [".control", "op"]
    for number, state in enumerate(states):
        held = pinned(state)
        for index, net in enumerate(nets):
            if net not in held:
                lines += [f"let s{number}_n{index} = v(x{number}.xdut.{net})", f"print s{number}_n{index}"]
                names.append(f"s{number}_n{index}")
        for pin in OUTPUTS:
            lines += [f"let s{number}_{pin.lower()} = v(x{number}.{pin.lower()})", f"print s{number}_{pin.lower()}"]
            names.append(f"s{number}_{pin.lower()}")
    lines += ["quit", ".endc", ".end"]
    measured = parse_measurements(ngspice(run_folder, write_deck(run_folder, "\n".join(lines) + "\n")), names)
    found = {}
    for number, state in enumerate(states):
        for pin, level in state.outputs().items():
            if logic_level(measured[f"s{number}_{pin.lower()}"], bench.vdd) != level:
                raise CharError(f"{bench.cell} {bench.corner.name} rested {state.name}: {pin} is not {level}")
        held = pinned(state)
        found[state] = {net: held[net] * bench.vdd if net in held else measured[f"s{number}_n{index}"]
                        for index, net in enumerate(nets)}
    return found


def planned_steps(settings: dict) -> dict:
    """Most simulator steps that one flip-flop at one corner can take.

    A constraint point searches one history and tries the other at the
    answer, and searches it too where it fails there. Each search is
    counted with every outward step and its bisection to the resolution,
    from the width that its point starts with.
    """
    index = settings["index"]
    constraint = settings["constraint"]
    walk, resolution = constraint["walk"], constraint["resolution"]
    histories = len(HISTORIES)
    table = len(index["slew"]) * len(index["load"]) + 1

    def searches(widths):
        return sum(histories * most_trials(width, walk, resolution) + histories - 1 for width in widths)

    def square(slews):
        order = serpentine(len(slews), len(slews))
        widths = [constraint["width"]] + [
            constraint["width"] + constraint["width_per_slew"] * (abs(slews[row] - slews[last_row])
                                                                  + abs(slews[column] - slews[last_column]))
            for (last_row, last_column), (row, column) in zip(order, order[1:])]
        return searches(widths) + histories * len(slews)

    data, pairs = index["constraint_slew"], index["pair_slew"]
    counts = {"settle": len(held_states()) + 1, "clock_to_outputs": len(CLOCK_STARTS) * table,
              "release_to_q": (histories + len(settings["flipflop"]["data_turns"])) * table}
    for case in CASES:
        counts[case.name] = square(data if case.family == "data" else pairs)
    pulse_widths = [constraint["width"]] + [constraint["width"] + constraint["width_per_slew"] * abs(b - a)
                                            for a, b in zip(data, data[1:])]
    for polarity in PULSES:
        counts[f"pulse_{polarity}"] = searches(pulse_widths) + histories * len(data)
    counts["passive"] = 2 * 2 * histories * len(index["slew"])
    counts["pins"] = len(PIN_STATES)
    counts["leakage"] = 1
    return counts


# ------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------

def assemble(bench: FlipFlopBench, parts: dict, steps: int, relative) -> dict:
    """Liberty-ready figures of one flip-flop at one corner."""
    index = bench.settings["index"]

    def constraints(family: str, inverted: bool) -> dict:
        found = {}
        for kind in ("setup", "hold"):
            tables = {}
            for direction in ("rise", "fall"):
                name = f"{kind}_{family}_{direction}"
                if name in parts:
                    edge_of_pin = {"rise": "fall", "fall": "rise"}[direction] if inverted else direction
                    tables[f"{edge_of_pin}_constraint"] = parts[name]["table"]
            found[kind] = tables
        return found

    caps = {pin: {"rise": [], "fall": []} for pin in INPUTS}
    for pin in (CLOCK, DATA):
        for level in (0, 1):
            for row in parts[f"passive_{pin.lower()}_{level}"]["rows"]:
                caps[pin]["rise"] += row["rise_capacitance"]
                caps[pin]["fall"] += row["fall_capacitance"]
    for state in PIN_STATES:
        for pin, charge in parts[f"pins_ck{state.ck}"]["charges"].items():
            caps[pin]["rise"].append(charge["rise"])
            caps[pin]["fall"].append(charge["fall"])

    def capacitance(found):
        return {
            "rise_capacitance": mean(found["rise"]), "fall_capacitance": mean(found["fall"]),
            "rise_capacitance_range": [smallest(found["rise"]), largest(found["rise"])],
            "fall_capacitance_range": [smallest(found["fall"]), largest(found["fall"])],
            "capacitance": mean(found["rise"] + found["fall"]),
        }

    def hidden(pin):
        rows = [parts[f"passive_{pin.lower()}_{level}"]["rows"] for level in (0, 1)]
        return {key: [mean([rows[0][k][key], rows[1][k][key]]) for k in range(len(index["slew"]))]
                for key in ("rise_power", "fall_power")}

    constraint_tables = {}
    for family, pins in (("data", ((DATA, False),)), ("select", MOVING["select"]), ("scan", MOVING["scan"]),
                         ("split", ((SPLIT, False),))):
        for pin, inverted in pins:
            constraint_tables[pin] = constraints(family, inverted)
    leakage_rows = parts["leakage"]["states"]
    clock, release = parts["clock_to_outputs"], parts["release_to_q"]
    return {
        "cell": bench.cell,
        "kind": "flipflop",
        "corner": {"name": bench.corner.name, "process": bench.corner.section.removeprefix("mos_"),
                   "vdd": bench.vdd, "temp": bench.corner.temp},
        "netlist": relative(bench.netlist),
        "steps": steps,
        "index": index,
        "leakage": leakage_rows,
        "cell_leakage_power": mean([row["power"] for row in leakage_rows]),
        "pins": {pin: capacitance(caps[pin]) for pin in INPUTS},
        "arcs": {CLOCK: clock["tables"], SPLIT: release["tables"]},
        "midpoint": {f"{CLOCK}-{pin}": clock["midpoint"][pin] for pin in OUTPUTS}
                    | {f"{SPLIT}-{OUTPUT}": release["midpoint"][OUTPUT]},
        "constraints": constraint_tables,
        "pulse": {polarity: parts[f"pulse_{polarity}"]["table"] for polarity in PULSES},
        "hidden_power": {CLOCK: hidden(CLOCK), DATA: hidden(DATA)},
        "trials": {name: part["trials"] for name, part in parts.items() if "trials" in part},
        "settled": {name: part["settled"] for name, part in parts.items() if "settled" in part},
    }
