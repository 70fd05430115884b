# ------------------------------------------------------------------------
# capture.py  Capture bench of latches and flip-flops
# ------------------------------------------------------------------------

import sys
from pathlib import Path

from flipflop import (FLIPFLOPS, PERIOD, Level, Plan, Waves, command, delay_line, edge, judge_run, plan_run,
                      slowest)

CAPTURED   = (1, 0, 1, 0)
CASES      = ("data", "scan")
DATA_LEAD  = 1.0e-9
DATA_TURN  = 0.5e-9
HIGH_CHECK = 1.9e-9
LOW_CHECK  = 2.9e-9


def capture_plan(case: str, outputs: tuple, vdd: float) -> tuple:
    """Sources, checks and stop time of one capture case.

    A first cycle stores the opposite of the first bit, so every captured
    bit switches Q. The selected input turns against the bit half a
    nanosecond after each edge, while the master holds, and the other
    input always carries the opposite of the selected one.
    """
    if case not in CASES:
        raise ValueError(f"capture case {case!r}")
    scan = case == "scan"
    bits = (1 - CAPTURED[0],) + CAPTURED
    selected = "sci" if scan else "d"
    other = "d" if scan else "sci"

    waves = Waves(ck=0, se=int(scan), seb=int(not scan), cnf=0, **{selected: bits[0], other: 1 - bits[0]})
    waves.clock(0, len(bits) - 1)
    plan = Plan()
    for index, bit in enumerate(bits):
        if index:
            waves.at(edge(index) - DATA_LEAD, **{selected: bit, other: 1 - bit})
            direction = "rise" if bit else "fall"
            plan.delays.append((f"CK to Q {direction} {index}", delay_line("ck", "rise", "q", edge(index) - 0.1e-9, vdd)))
        waves.at(edge(index) + DATA_TURN, **{selected: 1 - bit, other: bit})
        for phase, offset in (("high", HIGH_CHECK), ("low", LOW_CHECK)):
            for output in outputs:
                plan.levels.append(Level(f"{phase}{index} {output}", output.lower(), edge(index) + offset, bit))
    return waves, plan, edge(len(bits) - 1) + PERIOD - 0.5e-9


def capture_runs(netlist: Path, cell: str, corners: list) -> list:
    outputs = FLIPFLOPS[cell].outputs
    runs = []
    for corner in corners:
        for case in CASES:
            waves, plan, stop = capture_plan(case, outputs, corner.vdd)
            runs.append(plan_run("capture", cell, corner, netlist, case, waves, plan, stop))
    return runs


def summarise(cell: str, corner: str, entries: list) -> list:
    lines = []
    for direction in ("rise", "fall"):
        delays = [(f"{entry['case']} {label}", value) for entry in entries
                  for label, value in entry["delays"].items() if f" {direction} " in label]
        if not delays or any(value is None for _, value in delays):
            lines.append(f"capture {cell} {corner}: CK to Q {direction} not measured on every edge")
            continue
        label, value = slowest(delays)
        lines.append(f"capture {cell} {corner}: slowest CK to Q {direction} {value * 1e12:.1f} ps ({label})")
    return lines


def main(argv=None) -> int:
    return command("capture", "Capture bench: four clock cycles from D and from the scan inputs, CNF low.",
                   capture_runs, judge_run, argv, summarise=summarise, latch_bench="capture")


if __name__ == "__main__":
    sys.exit(main())
