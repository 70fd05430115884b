# ------------------------------------------------------------------------
# bench.py  Capture and retention benches on ngspice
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

from sim import runner  # noqa: E402
from sim.runner import (LOGIC_HIGH, LOGIC_LOW, Corner, SimError, instance_line, load_corners,  # noqa: E402,F401
                        logic_level, models_path, ngspice, parse_measurements, run_pool, subckt_ports, write_deck)

BENCHES   = ROOT / "benches"
BUILD     = ROOT / "build" / "bench"
POOL_SIZE = 3

RAMP            = 50e-12
RETENTION_LIMIT = 0.2
LEAKAGE         = 1e-9


BenchError = SimError


# ------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Latch:
    data: str
    clock: str
    output: str
    open_level: int
    storage: tuple = ("PDH", "NDH", "DH")
    watched: tuple = ("QI", "n23", "n32")

    def nets(self) -> dict:
        return {self.data: "data", self.clock: "clock", self.output: "q", "VDD": "vdd", "VSS": "vss"}


LATCHES = {
    "sehlat_1": Latch(data="D", clock="GATE", output="Q", open_level=1),
}

# Strike direction by node: "in" or "out", or "by_value" for nodes with
# both diffusions, which take current in at 0 and out at 1. The second
# field says whether the node holds the stored bit (True) or its complement.
POLARITY = {
    "PDH": ("in",       True),
    "n23": ("in",       True),
    "NDH": ("out",      True),
    "n32": ("out",      True),
    "DH":  ("by_value", False),
    "QI":  ("by_value", True),
    "DS":  ("by_value", False),
    "QS":  ("by_value", True),
}


def node_value(node: str, stored: int) -> int:
    _, same = POLARITY[node]
    return stored if same else 1 - stored


def strike_direction(node: str, stored: int) -> str:
    if node not in POLARITY:
        raise BenchError(f"no strike polarity for node {node}")
    rule, _ = POLARITY[node]
    if rule == "by_value":
        return "in" if node_value(node, stored) == 0 else "out"
    return rule


def probe(node: str) -> str:
    return f"xdut.{node.lower()}"


# ------------------------------------------------------------------------
# Stimulus helpers
# ------------------------------------------------------------------------

def pwl(start: float, steps: list, high: float, rise: float = 0.0) -> str:
    """Piecewise-linear source from a start level and (time, level) steps.

    With a rise time the source starts at 0 V and reaches its start level
    together with a supply ramp of that length.
    """
    level = start
    points = [(0.0, 0.0), (rise, level)] if rise else [(0.0, level)]
    for time, new in steps:
        if new == level:
            continue
        points.append((time, level))
        points.append((time + RAMP, new))
        level = new
    return " ".join(f"{time:.6g} {value * high:.6g}" for time, value in points)


def nanoseconds(value: float) -> str:
    return f"{value * 1e9:.4g}n"


# ------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------

@dataclass
class Run:
    bench: str
    cell: str
    corner: Corner
    case: str
    deck: str
    measures: list
    context: dict = field(default_factory=dict)
    optional: tuple = ()


def render(template: str, values: dict) -> str:
    return runner.render(BENCHES / template, values)


def run_folder(run: Run, build: Path) -> Path:
    return build / run.bench / run.cell / run.corner.name / run.case


def execute(run: Run, build: Path, program: str = "ngspice") -> dict:
    folder = run_folder(run, build)
    deck = write_deck(folder, run.deck)
    try:
        return parse_measurements(ngspice(folder, deck, program, run.optional), run.measures, run.optional)
    except BenchError as error:
        raise BenchError(f"{run.bench} {run.cell} {run.corner.name} {run.case}: {error}") from None


def execute_all(runs: list, build: Path, jobs: int = POOL_SIZE, program: str = "ngspice") -> list:
    return run_pool(lambda run: execute(run, build, program), runs, min(jobs, POOL_SIZE))


def common_values(cell: str, corner: Corner, netlist: Path, latch: Latch, case: str) -> dict:
    return {
        "cell": cell,
        "corner": corner.name,
        "case": case,
        "models": models_path(),
        "section": corner.section,
        "netlist": netlist.resolve(),
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "instance": instance_line(netlist, cell, latch.nets()),
    }


# ------------------------------------------------------------------------
# Capture bench
# ------------------------------------------------------------------------

CYCLE         = 4e-9
CAPTURED      = (1, 0, 1, 0)
CAPTURE_STOP  = 17e-9


def capture_plan() -> tuple:
    """Clock steps, data steps and (name, time, expected Q) checks.

    Each cycle opens the latch with D opposite to the bit it will capture,
    changes D while open, then turns D against the stored bit while closed.
    """
    clock, data, checks = [], [], []
    for index, bit in enumerate(CAPTURED):
        start = index * CYCLE
        clock += [(start + 1e-9, 1), (start + 3e-9, 0)]
        data += [(start + 0.5e-9, 1 - bit), (start + 2e-9, bit), (start + 3.5e-9, 1 - bit)]
        checks += [
            (f"open{index}", start + 1.9e-9, 1 - bit),
            (f"follow{index}", start + 2.9e-9, bit),
            (f"hold{index}", start + 4.4e-9, bit),
        ]
    return clock, data, checks


def capture_runs(netlist: Path, cell: str, corners: list) -> list:
    latch = LATCHES[cell]
    clock, data, checks = capture_plan()
    closed = 1 - latch.open_level
    clock = [(time, level if latch.open_level else 1 - level) for time, level in clock]
    runs = []
    for corner in corners:
        values = common_values(cell, corner, netlist, latch, "cycles")
        values |= {
            "clock": pwl(closed, clock, corner.vdd),
            "data": pwl(0, data, corner.vdd),
            "step": "10p",
            "max_step": "20p",
            "stop": nanoseconds(CAPTURE_STOP),
            "measures": "\n".join(f".meas tran {name} find v(q) at={nanoseconds(time)}" for name, time, _ in checks),
        }
        runs.append(Run("capture", cell, corner, "cycles", render("capture.sp", values),
                        [name for name, _, _ in checks], {"checks": checks}))
    return runs


def judge_capture(run: Run, measured: dict) -> dict:
    lines, failures = [], 0
    for name, time, expected in run.context["checks"]:
        value = measured[name]
        ok = logic_level(value, run.corner.vdd) == expected
        failures += not ok
        lines.append(f"  {name:<8} t = {time * 1e9:5.2f} ns  Q = {value:6.3f} V  expect {expected}  {'ok' if ok else 'FAIL'}")
    return {"passed": failures == 0, "lines": lines}


# ------------------------------------------------------------------------
# Retention bench
# ------------------------------------------------------------------------

WRITE_OPEN    = 1e-9
WRITE_CLOSE   = 3e-9
DATA_FLIP     = 4e-9
WINDOW_START  = 6e-9
WINDOW        = 5e-6
PRIOR_SHIFT   = 4e-9
PRIOR_CHECK   = PRIOR_SHIFT + WRITE_OPEN - 0.1e-9
SHORT_SETUP   = 0.3e-9
SHORT_PULSE   = 1e-9
PULSE_LEAD    = 0.1e-9
POWER_RAMP    = 10e-9
LONG_CLOSE    = 7e-9
FINE_STEP     = 10e-12
FINE_SETTLE   = 10e-9

LEVELS = ("hold", "transparent")
WRITES = ("plain", "setup", "pulse", "powerup", "open")


@dataclass(frozen=True)
class RetentionCase:
    level: str
    stored: int
    previous: int | None = None
    write: str = "plain"

    @property
    def name(self) -> str:
        if self.write == "powerup":
            return f"{self.level}_{self.stored}_after_powerup"
        if self.write == "open":
            return f"{self.level}_{self.stored}_after_long_open"
        suffix = {
            "plain": "",
            "setup": f"_setup_{SHORT_SETUP * 1e9:g}".replace(".", "p"),
            "pulse": f"_pulse_{SHORT_PULSE * 1e9:g}n",
        }.get(self.write)
        if suffix is None:
            raise BenchError(f"retention write {self.write!r}")
        return f"{self.level}_{self.stored}_over_{self.previous}{suffix}"


RETENTION_CASES = (
    tuple(RetentionCase(level, stored, previous) for level in LEVELS for stored in (0, 1) for previous in (0, 1))
    + tuple(RetentionCase("hold", stored, 1 - stored, write) for write in ("setup", "pulse") for stored in (0, 1))
    + tuple(RetentionCase("hold", stored, None, "powerup") for stored in (0, 1))
    + tuple(RetentionCase("hold", stored, None, "open") for stored in (0, 1))
)


@dataclass(frozen=True)
class Stimulus:
    clock_start: int
    clock: list
    data_start: int
    data: list
    window: float
    rise: float = 0.0


def fine_steps(until: float, spacing: float = FINE_STEP) -> str:
    """Idle source whose corners are breakpoints every spacing up to until."""
    count = int(round(until / spacing))
    if count < 1:
        raise BenchError(f"no breakpoints up to {until!r}")
    words = [f"{index * spacing:.6g} {index % 2}" for index in range(count + 1)]
    lines = ["vfine fine 0 pwl("] + ["+ " + " ".join(words[start:start + 10]) for start in range(0, len(words), 10)]
    return "\n".join(lines) + " )\nrfine fine 0 1meg"


def movement(start: float, lowest: float, highest: float) -> float:
    return max(highest - start, start - lowest, 0.0)


def retention_verdict(movements: dict, vdd: float) -> dict:
    """Margin per node in volts and whether every node stays in limit."""
    if not movements:
        raise BenchError("no node movements to judge")
    limit = RETENTION_LIMIT * vdd
    margins = {}
    for node, moved in movements.items():
        if not math.isfinite(moved) or moved < 0:
            raise BenchError(f"node {node}: movement {moved!r}")
        margins[node] = limit - moved
    return {"limit": limit, "margins": margins, "passed": all(margin >= 0 for margin in margins.values())}


def worst_margin(entries) -> tuple:
    """Smallest (label, margin), the first one on a tie."""
    worst = None
    for label, margin in entries:
        if not math.isfinite(margin):
            raise BenchError(f"{label}: margin {margin!r}")
        if worst is None or margin < worst[1]:
            worst = (label, margin)
    if worst is None:
        raise BenchError("no margins to reduce")
    return worst


def q_unchanged(start: float, lowest: float, highest: float, stored: int, vdd: float) -> bool:
    if logic_level(start, vdd) != stored:
        return False
    return lowest > vdd / 2 if stored else highest < vdd / 2


def retention_stimulus(case: RetentionCase, open_level: int) -> Stimulus:
    """Clock and data of one retention case, and where its window starts.

    The previous bit is written first on the hold timeline, and the stored
    bit follows on the same timeline shifted by PRIOR_SHIFT. Note that one
    earlier write does not fully reset the nodes driven through a single
    pass device, so the margins still shift with the held state that the
    t = 0 operating point lands in. A power-up case writes its bit while
    VDD rises from 0 V and has no previous bit, and a long-open case
    holds the latch open from the operating point until it closes.
    """
    opened, closed = open_level, 1 - open_level
    if case.level not in LEVELS:
        raise BenchError(f"retention level {case.level!r}")
    if case.write not in WRITES:
        raise BenchError(f"retention write {case.write!r}")
    if case.write != "plain" and case.level != "hold":
        raise BenchError(f"retention write {case.write!r} is a hold case only")

    # Power-up write
    if case.write == "powerup":
        close = POWER_RAMP + WRITE_CLOSE - WRITE_OPEN
        return Stimulus(opened, [(close, closed)], case.stored, [(close + DATA_FLIP - WRITE_CLOSE, 1 - case.stored)],
                        close + WINDOW_START - WRITE_CLOSE, POWER_RAMP)

    # Open since the operating point
    # A copy written through one pass device creeps toward the rail while
    # the latch stays open, so the closing edge meets it at its furthest.
    if case.write == "open":
        return Stimulus(opened, [(LONG_CLOSE, closed)], case.stored,
                        [(LONG_CLOSE + DATA_FLIP - WRITE_CLOSE, 1 - case.stored)],
                        LONG_CLOSE + WINDOW_START - WRITE_CLOSE)

    # Previous bit, then the stored bit
    if case.previous not in (0, 1):
        raise BenchError(f"retention previous bit {case.previous!r}")
    opening = PRIOR_SHIFT + WRITE_OPEN
    close = PRIOR_SHIFT + WRITE_CLOSE
    change = DATA_FLIP
    if case.write == "setup":
        change = close - SHORT_SETUP
    elif case.write == "pulse":
        close = opening + SHORT_PULSE
        change = opening - PULSE_LEAD
    clock = [(WRITE_OPEN, opened), (WRITE_CLOSE, closed), (opening, opened)]
    data = [(change, case.stored)]
    if case.level == "transparent":
        return Stimulus(closed, clock, case.previous, data, PRIOR_SHIFT + WINDOW_START)

    clock.append((close, closed))
    data.append((close + DATA_FLIP - WRITE_CLOSE, 1 - case.stored))
    return Stimulus(closed, clock, case.previous, data, close + WINDOW_START - WRITE_CLOSE)


def retention_runs(netlist: Path, cell: str, corners: list, cases=RETENTION_CASES) -> list:
    latch = LATCHES[cell]
    runs = []
    for corner in corners:
        for case in cases:
            stimulus = retention_stimulus(case, latch.open_level)
            start, stop = stimulus.window, stimulus.window + WINDOW

            injections, measures, names = [], [], []
            for node in latch.storage:
                target = probe(node)
                ends = f"0 {target}" if strike_direction(node, case.stored) == "in" else f"{target} 0"
                ramp = f"0 0 {nanoseconds(start)} 0 {nanoseconds(start + 1e-9)} {LEAKAGE:g}"
                injections.append(f"ileak_{node.lower()} {ends} pwl({ramp})")
            if case.previous is not None:
                measures.append(f".meas tran prior_q find v(q) at={nanoseconds(PRIOR_CHECK)}")
                names.append("prior_q")
            for node in latch.storage + latch.watched + ("Q",):
                key = node.lower()
                target = probe(node) if node != "Q" else "q"
                window = f"from={nanoseconds(start)} to={nanoseconds(stop)}"
                measures += [
                    f".meas tran start_{key} find v({target}) at={nanoseconds(start)}",
                    f".meas tran low_{key} min v({target}) {window}",
                    f".meas tran high_{key} max v({target}) {window}",
                ]
                names += [f"start_{key}", f"low_{key}", f"high_{key}"]

            # Power-up cases start from 0 V on every node, without an operating point.
            rise = stimulus.rise
            supply = f"pwl({pwl(1, [], corner.vdd, rise)})" if rise else f"{corner.vdd:g}"
            values = common_values(cell, corner, netlist, latch, case.name)
            values |= {
                "supply": supply,
                "clock": pwl(stimulus.clock_start, stimulus.clock, corner.vdd, rise),
                "data": pwl(stimulus.data_start, stimulus.data, corner.vdd, rise),
                "injections": "\n".join(injections),
                "fine": fine_steps(start + FINE_SETTLE),
                "step": "1n",
                "max_step": "2n",
                "stop": nanoseconds(stop),
                "initial": "uic" if rise else "",
                "measures": "\n".join(measures),
            }
            runs.append(Run("retention", cell, corner, case.name, render("retention.sp", values), names,
                            {"stored": case.stored, "previous": case.previous, "nodes": latch.storage,
                             "watched": latch.watched}))
    return runs


def judge_retention(run: Run, measured: dict) -> dict:
    vdd, stored, previous = run.corner.vdd, run.context["stored"], run.context["previous"]
    movements = {}
    for node in run.context["nodes"]:
        key = node.lower()
        movements[node] = movement(measured[f"start_{key}"], measured[f"low_{key}"], measured[f"high_{key}"])
    verdict = retention_verdict(movements, vdd)
    q_ok = q_unchanged(measured["start_q"], measured["low_q"], measured["high_q"], stored, vdd)

    lines, prior_ok = [], True
    if previous is not None:
        prior_ok = logic_level(measured["prior_q"], vdd) == previous
        lines.append(f"  Q    before the write {measured['prior_q']:6.3f} V  expect {previous}  {'ok' if prior_ok else 'FAIL'}")
    for node in run.context["nodes"]:
        key = node.lower()
        margin = verdict["margins"][node]
        lines.append(f"  {node:<4} start {measured[f'start_{key}']:6.3f} V  moved {movements[node] * 1e3:7.2f} mV"
                     f"  margin {margin * 1e3:7.2f} mV  {'ok' if margin >= 0 else 'FAIL'}")
    for node in run.context.get("watched", ()):
        key = node.lower()
        moved = movement(measured[f"start_{key}"], measured[f"low_{key}"], measured[f"high_{key}"])
        lines.append(f"  {node:<4} start {measured[f'start_{key}']:6.3f} V  moved {moved * 1e3:7.2f} mV"
                     f"  (watched, not a storage node)")
    lines.append(f"  Q    start {measured['start_q']:6.3f} V  range {measured['low_q']:6.3f} to {measured['high_q']:6.3f} V"
                 f"  expect {stored}  {'ok' if q_ok else 'FAIL'}")
    node, margin = worst_margin(verdict["margins"].items())
    lines.append(f"  limit {verdict['limit'] * 1e3:.1f} mV, run margin {margin * 1e3:.2f} mV at {node}")
    return {"passed": verdict["passed"] and q_ok and prior_ok, "lines": lines, "margins": verdict["margins"]}


# ------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------

PENDING     = ROOT / "signoff" / "pending"
PENDING_KEY = re.compile(r"(?P<cell>\w+):retention:(?P<corner>\w+)/(?P<case>\w+)")


def pending_misses(text: str, cell: str, corners) -> dict:
    """Reason by (corner, case) of every pending row keyed CELL:retention:CORNER/CASE.

    Any row that starts with CELL:retention and does not read as such a key
    followed by a reason of three words or more is an error, because a
    mistyped key would otherwise leave a failing case unlisted without
    saying why.
    """
    prefix = f"{cell}:retention"
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(prefix):
            continue
        match = PENDING_KEY.fullmatch(words[0])
        reason = words[1].strip() if len(words) == 2 else ""
        if match is None or match["cell"] != cell or match["corner"] not in corners or len(reason.split()) < 3:
            raise BenchError(f"pending line {number}: cannot read {line.strip()!r}")
        key = (match["corner"], match["case"])
        if key in rows:
            raise BenchError(f"pending line {number}: {words[0]} listed twice")
        rows[key] = reason
    return rows


def read_pending(cell: str, corners, path: Path = PENDING) -> dict:
    if not path.is_file():
        raise BenchError(f"pending list {path} not found")
    return pending_misses(path.read_text(), cell, corners)


def sort_misses(runs: list, rows: dict, cell: str) -> dict:
    """Failing runs split into known misses, listed in pending, and problems.

    A failing run without a row, a row whose run passes and a row that
    names no run are all problems.
    """
    known, problems, ran = [], [], set()
    for run in runs:
        key = (run["corner"], run["case"])
        ran.add(key)
        label = f"{cell}:retention:{run['corner']}/{run['case']}"
        if run["passed"] and key in rows:
            problems.append(f"{label} passes, and its pending row must be removed")
        elif key in rows:
            node, margin = worst_margin(run["margins"].items())
            known.append(f"{label} known miss, margin {margin * 1e3:.2f} mV at {node}: {rows[key]}")
        elif not run["passed"]:
            problems.append(f"{label} fails and has no pending row\n" + "\n".join(run["lines"]))
    for corner, case in sorted(set(rows) - ran):
        problems.append(f"{cell}:retention:{corner}/{case} is pending but no such case was run")
    return {"known": known, "problems": problems}


# ------------------------------------------------------------------------
# Bench driver
# ------------------------------------------------------------------------

BENCH_TABLE = {
    "capture":   (capture_runs, judge_capture),
    "retention": (retention_runs, judge_retention),
}


def bench_inputs(netlist: Path, corner_names: list) -> tuple:
    """The netlist as a path and the named corners, or BenchError."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} not found")
    corners = load_corners()
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise BenchError(f"unknown corner {', '.join(unknown)}")
    return netlist, [corners[name] for name in corner_names]


def run_bench(bench: str, netlist: Path, cell: str, corner_names: list, build: Path = BUILD,
              jobs: int = POOL_SIZE, program: str = "ngspice", echo=print) -> dict:
    """Run one bench and return per-run verdicts, printed through echo."""
    if bench not in BENCH_TABLE:
        raise BenchError(f"unknown bench {bench}")
    if cell not in LATCHES:
        raise BenchError(f"no bench setup for cell {cell}")
    netlist, corners = bench_inputs(netlist, corner_names)

    make_runs, judge = BENCH_TABLE[bench]
    runs = make_runs(netlist, cell, corners)
    results = execute_all(runs, build, jobs, program)

    report = {"bench": bench, "cell": cell, "runs": [], "passed": True, "margins": {}}
    for run, measured in zip(runs, results):
        verdict = judge(run, measured)
        report["runs"].append({"corner": run.corner.name, "case": run.case, **verdict})
        report["passed"] &= verdict["passed"]
        echo(f"{bench} {cell} {run.corner.name} {run.case}: {'pass' if verdict['passed'] else 'FAIL'}")
        for line in verdict["lines"]:
            echo(line)

    if bench == "retention":
        for name in corner_names:
            entries = [(f"{entry['case']} {node}", margin)
                       for entry in report["runs"] if entry["corner"] == name
                       for node, margin in entry["margins"].items()]
            report["margins"][name] = worst_margin(entries)
            label, margin = report["margins"][name]
            echo(f"retention {cell} {name}: margin {margin * 1e3:.2f} mV ({label})")
    return report


def run_probe(name: str, description: str, make_runs, summarise, argv=None, jobs: int = POOL_SIZE,
              build: Path = BUILD) -> int:
    """Command line of a block probe: one corner, a table, a summary file."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=Path, default=build)
    parser.add_argument("--jobs", type=int, default=jobs)
    args = parser.parse_args(argv)

    try:
        corners = load_corners()
        if args.corner not in corners:
            raise BenchError(f"unknown corner {args.corner}")
        corner = corners[args.corner]
        runs = make_runs(corner)
        results = execute_all(runs, args.build, max(1, min(args.jobs, jobs)))
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2

    lines = summarise(runs, results, corner)
    summary = args.build / name / f"summary_{corner.name}.txt"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run a schematic bench on a netlist.")
    parser.add_argument("bench", choices=sorted(BENCH_TABLE))
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", help="subcircuit name, default the netlist's file stem")
    parser.add_argument("--corner", action="append", help="corner name (repeatable), default tt and ss")
    parser.add_argument("--build", type=Path, default=BUILD, help="run folders go below this")
    parser.add_argument("--jobs", type=int, default=POOL_SIZE)
    args = parser.parse_args(argv)

    cell = args.cell or args.netlist.stem
    try:
        report = run_bench(args.bench, args.netlist, cell, args.corner or ["tt", "ss"], args.build, args.jobs)
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 2
    print(f"{args.bench} {cell}: {'pass' if report['passed'] else 'FAIL'}")
    return 0 if report["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
