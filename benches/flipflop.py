# ------------------------------------------------------------------------
# flipflop.py  Shared setup of the flip-flop schematic benches
# ------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bench import (BUILD, LATCHES, POLARITY, POOL_SIZE, BenchError, Corner, Run, bench_inputs, execute_all,
                   instance_line, logic_level, models_path, nanoseconds, pwl, render, run_bench)

# ------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------

MASTER = "M_"


@dataclass(frozen=True)
class FlipFlop:
    master: tuple = ("M_PDH", "M_NDH", "M_DH")
    slave: tuple = ("PDH", "NDH", "DS", "DH")
    watched: tuple = ("M_QI", "M_n23", "M_n32", "QS", "n23", "n32")
    outputs: tuple = ("Q", "SCO_PDH", "SCO_NDH")

    @property
    def storage(self) -> tuple:
        return self.master + self.slave


FLIPFLOPS = {
    "sedff_t1_1": FlipFlop(),
}

PINS = ("CK", "D", "SE", "SEB", "SCI_PDH", "SCI_NDH", "CNF", "Q", "SCO_PDH", "SCO_NDH", "VDD", "VSS")


def cell_nets(prefix: str = "", **overrides) -> dict:
    """Bench net of every pin, the two SCI pins on one net."""
    nets = {pin: prefix + pin.lower() for pin in PINS}
    nets |= {"SCI_PDH": prefix + "sci", "SCI_NDH": prefix + "sci", "VDD": "vdd", "VSS": "vss"}
    return nets | overrides


def probe(node: str, instance: str = "xdut") -> str:
    return f"{instance}.{node.lower()}"


def strike_direction(node: str, stored: int) -> str:
    """Direction of the leakage stand-in, master nodes as their latch twins."""
    base = node[len(MASTER):] if node.startswith(MASTER) else node
    if base not in POLARITY:
        raise BenchError(f"no strike polarity for node {node}")
    rule, same = POLARITY[base]
    if rule != "by_value":
        return rule
    value = stored if same else 1 - stored
    return "in" if value == 0 else "out"


# ------------------------------------------------------------------------
# Clock and stimulus
# ------------------------------------------------------------------------

PERIOD     = 4e-9
FIRST_EDGE = 2e-9
STEP       = "10p"
MAX_STEP   = "20p"


def edge(index: int) -> float:
    """Time of the rising CK edge of cycle index."""
    return FIRST_EDGE + index * PERIOD


class Waves:
    """Logic levels of the bench sources, started at a level and stepped."""

    def __init__(self, **start):
        self.start = dict(start)
        self.steps = {net: [] for net in start}

    def at(self, time: float, **levels):
        for net, level in levels.items():
            if net not in self.start:
                raise BenchError(f"no source {net}")
            if level not in (0, 1):
                raise BenchError(f"source {net}: level {level!r}")
            if self.steps[net] and time <= self.steps[net][-1][0]:
                raise BenchError(f"source {net}: step at {time!r} is not after the one before")
            self.steps[net].append((time, level))

    def scan_enable(self, time: float, level: int):
        self.at(time, se=level, seb=1 - level)

    def clock(self, first: int, last: int, stop_high: bool = False):
        """Rising edges of cycles first to last, each followed by a fall."""
        for index in range(first, last + 1):
            self.at(edge(index), ck=1)
            if index < last or not stop_high:
                self.at(edge(index) + PERIOD / 2, ck=0)

    def level(self, net: str, time: float) -> int:
        level = self.start[net]
        for when, new in self.steps[net]:
            if when <= time:
                level = new
        return level

    def sources(self, vdd: float) -> str:
        return "\n".join(f"v{net} {net} 0 pwl({pwl(self.start[net], self.steps[net], vdd)})" for net in self.start)


# ------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    """A node read at one time, expected at a logic level."""
    label: str
    target: str
    time: float
    expected: int


@dataclass(frozen=True)
class Steady:
    """A node that must stay on the side of VDD/2 of its level in a window."""
    label: str
    target: str
    start: float
    stop: float
    expected: int


@dataclass
class Plan:
    levels: list = field(default_factory=list)
    steady: list = field(default_factory=list)
    delays: list = field(default_factory=list)

    def measures(self) -> tuple:
        """.meas lines, required names and optional names."""
        lines, names, optional = [], [], []
        for index, check in enumerate(self.levels):
            lines.append(f".meas tran level{index} find v({check.target}) at={nanoseconds(check.time)}")
            names.append(f"level{index}")
        for index, check in enumerate(self.steady):
            window = f"from={nanoseconds(check.start)} to={nanoseconds(check.stop)}"
            lines += [f".meas tran low{index} min v({check.target}) {window}",
                      f".meas tran high{index} max v({check.target}) {window}"]
            names += [f"low{index}", f"high{index}"]
        for index, (_, line) in enumerate(self.delays):
            lines.append(f".meas tran delay{index} {line}")
            optional.append(f"delay{index}")
        return "\n".join(lines), names, tuple(optional)


def stays(low: float, high: float, expected: int, vdd: float) -> bool:
    return low > vdd / 2 if expected else high < vdd / 2


def judge_plan(plan: Plan, measured: dict, vdd: float) -> dict:
    """Verdict, report lines and delays (None where the node never switched)."""
    lines, failures = [], 0
    for index, check in enumerate(plan.levels):
        value = measured[f"level{index}"]
        ok = logic_level(value, vdd) == check.expected
        failures += not ok
        lines.append(f"  {check.label:<24} t = {check.time * 1e9:6.2f} ns  {value:6.3f} V  expect {check.expected}"
                     f"  {'ok' if ok else 'FAIL'}")
    for index, check in enumerate(plan.steady):
        low, high = measured[f"low{index}"], measured[f"high{index}"]
        ok = stays(low, high, check.expected, vdd)
        failures += not ok
        lines.append(f"  {check.label:<24} {check.start * 1e9:6.2f} to {check.stop * 1e9:6.2f} ns"
                     f"  {low:6.3f} to {high:6.3f} V  expect {check.expected}  {'ok' if ok else 'FAIL'}")
    delays = {}
    for index, (label, _) in enumerate(plan.delays):
        value = measured[f"delay{index}"]
        delays[label] = value
        text = "no crossing" if value is None else f"{value * 1e12:7.1f} ps"
        lines.append(f"  {label:<24} {text}")
    return {"passed": failures == 0, "lines": lines, "delays": delays}


def delay_line(trigger: str, trigger_edge: str, target: str, after: float, vdd: float) -> str:
    """TRIG/TARG body from trigger's 50 % edge to target's first 50 % crossing after a time."""
    half = f"{vdd / 2:g}"
    start = nanoseconds(after)
    return (f"trig v({trigger}) val={half} td={start} {trigger_edge}=1 "
            f"targ v({target}) val={half} td={start} cross=1")


def slowest(delays) -> tuple:
    """Largest (label, delay), the first one on a tie. A missing delay is an error."""
    worst = None
    for label, value in delays:
        if value is None or not math.isfinite(value):
            raise BenchError(f"{label}: no delay")
        if worst is None or value > worst[1]:
            worst = (label, value)
    if worst is None:
        raise BenchError("no delays to reduce")
    return worst


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

def deck_values(bench: str, cell: str, corner: Corner, netlist: Path, case: str, waves: Waves,
                instances: list, measures: str, stop: float, **extra) -> dict:
    values = {
        "bench": bench,
        "cell": cell,
        "corner": corner.name,
        "case": case,
        "models": models_path(),
        "section": corner.section,
        "netlist": Path(netlist).resolve(),
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "sources": waves.sources(corner.vdd),
        "instances": "\n".join(instances),
        "injections": "",
        "fine": "",
        "step": STEP,
        "max_step": MAX_STEP,
        "stop": f"{stop * 1e9:.9g}n",
        "measures": measures,
    }
    return values | extra


def plan_run(bench: str, cell: str, corner: Corner, netlist: Path, case: str, waves: Waves, plan: Plan,
             stop: float, instances: list = None, context: dict = None) -> Run:
    """Run of a one-cell bench judged by judge_plan."""
    if instances is None:
        instances = [instance_line(netlist, cell, cell_nets())]
    measures, names, optional = plan.measures()
    values = deck_values(bench, cell, corner, netlist, case, waves, instances, measures, stop)
    return Run(bench, cell, corner, case, render("flipflop.sp", values), names,
               {"plan": plan} | (context or {}), optional)


def judge_run(run: Run, measured: dict) -> dict:
    return judge_plan(run.context["plan"], measured, run.corner.vdd)


# ------------------------------------------------------------------------
# Bench driver
# ------------------------------------------------------------------------

def run_flipflop(bench: str, make_runs, judge, netlist: Path, cell: str, corner_names: list, build: Path = BUILD,
                 jobs: int = POOL_SIZE, summarise=None, echo=print) -> dict:
    """Run one flip-flop bench and return per-run verdicts, printed through echo."""
    if cell not in FLIPFLOPS:
        raise BenchError(f"no flip-flop bench setup for cell {cell}")
    netlist, corners = bench_inputs(netlist, corner_names)

    runs = make_runs(netlist, cell, corners)
    results = execute_all(runs, build, jobs)

    report = {"bench": bench, "cell": cell, "runs": [], "passed": True, "lines": []}

    def say(line: str):
        report["lines"].append(line)
        echo(line)

    for run, measured in zip(runs, results):
        verdict = judge(run, measured)
        report["runs"].append({"corner": run.corner.name, "case": run.case, **verdict})
        report["passed"] &= verdict["passed"]
        say(f"{bench} {cell} {run.corner.name} {run.case}: {'pass' if verdict['passed'] else 'FAIL'}")
        for line in verdict["lines"]:
            say(line)
    if summarise is not None:
        for name in corner_names:
            entries = [entry for entry in report["runs"] if entry["corner"] == name]
            for line in summarise(cell, name, entries):
                say(line)
    return report


def command(bench: str, description: str, make_runs, judge, argv=None, corners=("tt", "ss"), summarise=None,
            latch_bench: str = None, settle=None) -> int:
    """Command line of a bench: 0 when every run passes, 1 on a failure, 2 on an error."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", help="subcircuit name, default the netlist's file stem")
    parser.add_argument("--corner", action="append", help=f"corner name (repeatable), default {' and '.join(corners)}")
    parser.add_argument("--build", type=Path, default=BUILD, help="run folders go below this")
    parser.add_argument("--jobs", type=int, default=POOL_SIZE)
    args = parser.parse_args(argv)

    cell = args.cell or args.netlist.stem
    names = args.corner or list(corners)
    try:
        if latch_bench is not None and cell in LATCHES:
            report = run_bench(latch_bench, args.netlist, cell, names, args.build, args.jobs)
        else:
            report = run_flipflop(bench, make_runs, judge, args.netlist, cell, names, args.build, args.jobs,
                                  summarise)
            if settle is not None:
                def say(line: str):
                    report["lines"].append(line)
                    print(line)
                report = settle(report, echo=say)
            summary = args.build / bench / cell / f"summary_{'_'.join(names)}.txt"
            summary.parent.mkdir(parents=True, exist_ok=True)
            summary.write_text("\n".join(report["lines"]) + "\n")
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 2
    print(f"{bench} {cell}: {'pass' if report['passed'] else 'FAIL'}")
    return 0 if report["passed"] else 1
