# ------------------------------------------------------------------------
# scan_hold.py  Scan-hold time with CNF high and S opposite to L
# ------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from bench import RETENTION_LIMIT, BenchError, Run, fine_steps, render
from flipflop import (PERIOD, Level, Plan, Waves, cell_nets, command, deck_values, edge, instance_line, judge_plan,
                      probe)

LEVELS       = ("ck_high", "ck_low")
SPLIT        = 1.0e-9
REFERENCE    = 5e-9
WINDOW       = 40e-6
FIRST_SAMPLE = 1e-9
SAMPLES      = 120
FINE_SETTLE  = 2e-9
STEP         = "1n"
MAX_STEP     = "2n"

# Node, the bit it holds (S or L) and whether it holds its complement
NODES = (
    ("PDH", "scan",  False),
    ("NDH", "scan",  False),
    ("DH",  "held",  True),
    ("Q",   "held",  False),
)


# ------------------------------------------------------------------------
# Loss time
# ------------------------------------------------------------------------

def sample_times(start: float, window: float = WINDOW, first: float = FIRST_SAMPLE, count: int = SAMPLES) -> list:
    """start, then count times spaced evenly in log from start + first to start + window."""
    if not (0 < first < window) or count < 2:
        raise BenchError(f"sample times: first {first!r}, window {window!r}, count {count!r}")
    ratio = (window / first) ** (1 / (count - 1))
    return [start] + [start + first * ratio ** index for index in range(count)]


def loss_time(times: list, values: list, expected: int, limit: float):
    """First time at which a node has moved limit from values[0] toward the level opposite expected.

    Movement toward the node's own level never counts. The time is
    interpolated between samples, and None means the node stayed within
    the limit to the last sample.
    """
    if len(times) != len(values) or len(times) < 2:
        raise BenchError(f"loss time: {len(times)} times against {len(values)} values")
    if expected not in (0, 1):
        raise BenchError(f"loss time: expected level {expected!r}")
    if not limit > 0:
        raise BenchError(f"loss time: limit {limit!r}")
    if any(not math.isfinite(value) for value in list(times) + list(values)):
        raise BenchError("loss time: a sample is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("loss time: sample times do not increase")

    sign = -1 if expected else 1
    reference = values[0]
    before_time, before_moved = times[0], 0.0
    for time, value in zip(times[1:], values[1:]):
        moved = sign * (value - reference)
        if moved >= limit:
            fraction = (limit - before_moved) / (moved - before_moved)
            return before_time + fraction * (time - before_time)
        before_time, before_moved = time, moved
    return None


def shortest(entries) -> tuple:
    """Smallest (label, time) over entries, None standing for longer than the window.

    Returns (None, None) when no entry has a time. The first entry wins a tie.
    """
    best = (None, None)
    seen = False
    for label, time in entries:
        seen = True
        if time is None:
            continue
        if not math.isfinite(time) or time < 0:
            raise BenchError(f"{label}: time {time!r}")
        if best[1] is None or time < best[1]:
            best = (label, time)
    if not seen:
        raise BenchError("no times to reduce")
    return best


def microseconds(time) -> str:
    return f"longer than {WINDOW * 1e6:g} us" if time is None else f"{time * 1e6:.3f} us"


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def hold_waves(level: str, held: int) -> tuple:
    """Sources, the shifting edge and the stop of one case.

    L is stored with CNF low at the first edge. CNF and SE rise while CK
    is low and the next edge shifts in S, the opposite of L. The clock
    then stops high, or falls once and stops low.
    """
    if level not in LEVELS:
        raise ValueError(f"scan-hold level {level!r}")
    if held not in (0, 1):
        raise ValueError(f"scan-hold L {held!r}")
    scan = 1 - held
    waves = Waves(ck=0, se=0, seb=1, cnf=0, d=held, sci=scan)
    split = edge(0) + PERIOD / 2 + SPLIT
    waves.at(split, cnf=1)
    waves.scan_enable(split, 1)
    waves.clock(0, 1, stop_high=level == "ck_high")
    return waves, edge(1)


def hold_runs(netlist: Path, cell: str, corners: list) -> list:
    runs = []
    for corner in corners:
        for level in LEVELS:
            for held in (0, 1):
                case = f"{level}_L{held}_S{1 - held}"
                waves, shift = hold_waves(level, held)
                reference = shift + REFERENCE
                times = sample_times(reference)
                stop = times[-1] + FINE_SETTLE

                plan = Plan()
                plan.levels.append(Level("held Q", "q", reference, held))
                for output in ("SCO_PDH", "SCO_NDH"):
                    plan.levels.append(Level(f"shifted {output}", output.lower(), reference, 1 - held))
                measures, names, _ = plan.measures()
                lines = [measures]
                for node, _, _ in NODES:
                    target = "q" if node == "Q" else probe(node)
                    for index, time in enumerate(times):
                        lines.append(f".meas tran {node.lower()}_{index} find v({target}) at={time:.6e}")
                        names.append(f"{node.lower()}_{index}")

                values = deck_values("scan_hold", cell, corner, netlist, case, waves,
                                     [instance_line(netlist, cell, cell_nets())], "\n".join(lines), stop,
                                     fine=fine_steps(reference + FINE_SETTLE), step=STEP, max_step=MAX_STEP)
                runs.append(Run("scan_hold", cell, corner, case, render("flipflop.sp", values), names,
                                {"plan": plan, "held": held, "shift": shift, "times": times}))
    return runs


def expected_level(role: str, inverted: bool, held: int) -> int:
    value = held if role == "held" else 1 - held
    return 1 - value if inverted else value


def judge_hold(run: Run, measured: dict) -> dict:
    verdict = judge_plan(run.context["plan"], measured, run.corner.vdd)
    limit = RETENTION_LIMIT * run.corner.vdd
    times, shift, held = run.context["times"], run.context["shift"], run.context["held"]
    losses = {}
    for node, role, inverted in NODES:
        values = [measured[f"{node.lower()}_{index}"] for index in range(len(times))]
        lost = loss_time(times, values, expected_level(role, inverted, held), limit)
        losses[node] = None if lost is None else lost - shift
        verdict["lines"].append(f"  {node:<8} from {values[0]:6.3f} V  moved {limit * 1e3:.0f} mV toward"
                                f" {1 - expected_level(role, inverted, held)} after {microseconds(losses[node])}")
    return verdict | {"losses": losses}


def summarise(cell: str, corner: str, entries: list) -> list:
    label, time = shortest((f"{entry['case']} {node}", lost) for entry in entries
                           for node, lost in entry["losses"].items())
    where = f" ({label})" if label else ""
    return [f"scan_hold {cell} {corner}: scan-hold time {microseconds(time)}{where}, reported, not a pass mark"]


def main(argv=None) -> int:
    return command("scan_hold", "Time for which CNF can stay high with S opposite to L, clock stopped.",
                   hold_runs, judge_hold, argv, corners=("ss",), summarise=summarise)


if __name__ == "__main__":
    sys.exit(main())
