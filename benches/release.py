# ------------------------------------------------------------------------
# release.py  CNF release at either clock level
# ------------------------------------------------------------------------

import sys
from pathlib import Path

from flipflop import PERIOD, Level, Plan, Steady, Waves, command, delay_line, edge, judge_run, plan_run, slowest

LEVELS  = ("ck_high", "ck_low")
SPLIT   = 1.0e-9
RELEASE = 1.5e-9
SETTLED = 1.5e-9
TAIL    = 2.5e-9


def release_plan(level: str, held: int, scan: int, vdd: float) -> tuple:
    """Sources, checks and stop time of one release case.

    L is stored with CNF low at the first edge. CNF and SE rise while CK
    is low, the next edge shifts S in, and CNF falls either while CK is
    still high or after CK has fallen.
    """
    if level not in LEVELS:
        raise ValueError(f"release level {level!r}")
    if held not in (0, 1) or scan not in (0, 1):
        raise ValueError(f"release bits L = {held!r}, S = {scan!r}")

    waves = Waves(ck=0, se=0, seb=1, cnf=0, d=held, sci=1 - held)
    split = edge(0) + PERIOD / 2 + SPLIT
    waves.at(split, cnf=1, sci=scan, d=1 - scan)
    waves.scan_enable(split, 1)
    if level == "ck_high":
        waves.clock(0, 1, stop_high=True)
        release = edge(1) + RELEASE
    else:
        waves.clock(0, 1)
        release = edge(1) + PERIOD / 2 + RELEASE
    waves.at(release, cnf=0)
    stop = release + TAIL

    plan = Plan()
    before = release - 0.1e-9
    plan.levels.append(Level("held Q", "q", before, held))
    for output in ("SCO_PDH", "SCO_NDH"):
        plan.levels.append(Level(f"shifted {output}", output.lower(), before, scan))
        plan.steady.append(Steady(f"release {output}", output.lower(), release, stop, scan))
        plan.levels.append(Level(f"released {output}", output.lower(), release + SETTLED, scan))
    plan.levels.append(Level("released Q", "q", release + SETTLED, scan))
    if held != scan:
        plan.delays.append(("CNF to Q", delay_line("cnf", "fall", "q", release - 0.1e-9, vdd)))
    return waves, plan, stop


def release_runs(netlist: Path, cell: str, corners: list) -> list:
    runs = []
    for corner in corners:
        for level in LEVELS:
            for held in (0, 1):
                for scan in (0, 1):
                    waves, plan, stop = release_plan(level, held, scan, corner.vdd)
                    runs.append(plan_run("release", cell, corner, netlist, f"{level}_L{held}_S{scan}",
                                         waves, plan, stop))
    return runs


def summarise(cell: str, corner: str, entries: list) -> list:
    lines = []
    for level in LEVELS:
        cases = [entry for entry in entries if entry["case"].startswith(level)]
        verdict = "pass" if all(entry["passed"] for entry in cases) else "FAIL"
        delays = [(entry["case"], value) for entry in cases for value in entry["delays"].values()]
        text = ""
        if delays and all(value is not None for _, value in delays):
            label, value = slowest(delays)
            text = f", slowest CNF to Q {value * 1e12:.1f} ps ({label})"
        lines.append(f"release {cell} {corner} {level}: {verdict}{text}")
    return lines


def main(argv=None) -> int:
    return command("release", "CNF release with CK high and with CK low, for every L and S.",
                   release_runs, judge_run, argv, summarise=summarise)


if __name__ == "__main__":
    sys.exit(main())
