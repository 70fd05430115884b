# ------------------------------------------------------------------------
# scan_shift.py  Scan shift through two chained flip-flops, CNF high
# ------------------------------------------------------------------------

import sys
from pathlib import Path

from flipflop import (PERIOD, Level, Plan, Steady, Waves, cell_nets, command, edge, instance_line, judge_run,
                      plan_run)

SHIFTED    = (1, 0, 1, 1)
HELD       = {"a": 0, "b": 1}
SPLIT      = 1.0e-9
DATA_LEAD  = 1.0e-9
HIGH_CHECK = 1.9e-9
LOW_CHECK  = 3.9e-9


def chain_instances(netlist: Path, cell: str) -> list:
    """Cell a drives the scan inputs of cell b."""
    first = cell_nets("a_", CK="ck", SE="se", SEB="seb", CNF="cnf", SCI_PDH="sci", SCI_NDH="sci")
    second = cell_nets("b_", CK="ck", SE="se", SEB="seb", CNF="cnf",
                       SCI_PDH=first["SCO_PDH"], SCI_NDH=first["SCO_NDH"])
    return [instance_line(netlist, cell, first, "xa"), instance_line(netlist, cell, second, "xb")]


def expected_states() -> list:
    """S of cells a and b after each shifting edge."""
    states, previous = [], HELD["a"]
    for bit in SHIFTED:
        states.append({"a": bit, "b": previous})
        previous = bit
    return states


def shift_plan() -> tuple:
    """Sources, checks and stop time of the shift.

    Both cells store their L with CNF low at the first edge. CNF and SE
    then rise while CK is low, and four edges shift SHIFTED in. The D
    inputs carry the opposite of what the scan path brings, so a selector
    that passed D would show at the scan outputs.
    """
    waves = Waves(ck=0, se=0, seb=1, cnf=0, sci=1 - HELD["a"], a_d=HELD["a"], b_d=HELD["b"])
    waves.clock(0, len(SHIFTED))
    split = edge(0) + PERIOD / 2 + SPLIT
    waves.at(split, cnf=1)
    waves.scan_enable(split, 1)

    plan = Plan()
    for index, state in enumerate(expected_states(), 1):
        when = split if index == 1 else edge(index) - DATA_LEAD
        waves.at(when, sci=state["a"], a_d=1 - state["a"], b_d=1 - state["b"])
        for phase, offset in (("high", HIGH_CHECK), ("low", LOW_CHECK)):
            for name in ("a", "b"):
                for output in ("SCO_PDH", "SCO_NDH"):
                    plan.levels.append(Level(f"{phase}{index} {name} {output}", f"{name}_{output.lower()}",
                                             edge(index) + offset, state[name]))
    stop = edge(len(SHIFTED)) + PERIOD
    for name, held in HELD.items():
        plan.levels.append(Level(f"before {name} Q", f"{name}_q", split - 0.1e-9, held))
        plan.steady.append(Steady(f"shift {name} Q", f"{name}_q", split, stop, held))
    return waves, plan, stop


def shift_runs(netlist: Path, cell: str, corners: list) -> list:
    runs = []
    for corner in corners:
        waves, plan, stop = shift_plan()
        runs.append(plan_run("scan_shift", cell, corner, netlist, "chain", waves, plan, stop,
                             chain_instances(netlist, cell)))
    return runs


def main(argv=None) -> int:
    return command("scan_shift", "Scan shift of 1, 0, 1, 1 through two chained cells with CNF high.",
                   shift_runs, judge_run, argv)


if __name__ == "__main__":
    sys.exit(main())
