# ------------------------------------------------------------------------
# probe_qi_strike.py  Strike charges on QI and PDH in hold
# ------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from bench import (BUILD, DATA_FLIP, POOL_SIZE, LATCHES, WRITE_CLOSE, WRITE_OPEN, BenchError, Run, common_values,
                   execute_all, load_corners, nanoseconds, probe, pwl, render, strike_direction)

CASES   = (("QI", 0), ("PDH", 0), ("QI", 1))
CHARGES = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)

COLLECTION = 200e-12
TRACK      = 50e-12

STRIKE_TIME  = 6e-9
UPSET_WINDOW = 5e-9


def strike_runs(netlist: Path, cell: str, corner, cases=CASES, charges=CHARGES) -> list:
    latch = LATCHES[cell]
    opened, closed = latch.open_level, 1 - latch.open_level
    stop = STRIKE_TIME + UPSET_WINDOW
    window = f"from={nanoseconds(STRIKE_TIME)} to={nanoseconds(stop)}"
    watched = ("Q", "PDH", "NDH", "DH", "QI")

    runs = []
    for node, stored in cases:
        direction = strike_direction(node, stored)
        ends = ("0", probe(node)) if direction == "in" else (probe(node), "0")
        for charge in charges:
            case = f"{node.lower()}_{stored}_{charge:g}fc"
            measures, names = [], []
            for name in watched:
                target = "q" if name == "Q" else probe(name)
                measures += [f".meas tran low_{name.lower()} min v({target}) {window}",
                             f".meas tran high_{name.lower()} max v({target}) {window}"]
                names += [f"low_{name.lower()}", f"high_{name.lower()}"]

            values = common_values(cell, corner, netlist, latch, case)
            values |= {
                "clock": pwl(closed, [(WRITE_OPEN, opened), (WRITE_CLOSE, closed)], corner.vdd),
                "data": pwl(stored, [(DATA_FLIP, 1 - stored)], corner.vdd),
                "strike_from": ends[0],
                "strike_to": ends[1],
                "peak": f"{charge * 1e-15 / (COLLECTION - TRACK):.6g}",
                "strike_time": nanoseconds(STRIKE_TIME),
                "step": "5p",
                "max_step": "10p",
                "stop": nanoseconds(stop),
                "measures": "\n".join(measures),
            }
            runs.append(Run("probe_qi_strike", cell, corner, case, render("probe_qi_strike.sp", values), names,
                            {"node": node, "stored": stored, "charge": charge, "direction": direction}))
    return runs


def upset(run: Run, measured: dict) -> bool:
    half = run.corner.vdd / 2
    if run.context["stored"]:
        return measured["low_q"] < half
    return measured["high_q"] > half


def smallest_upset(outcomes: list):
    """Smallest charge that upsets, or None when every charge passes."""
    failing = [charge for charge, flipped in outcomes if flipped]
    return min(failing) if failing else None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Strike QI and PDH of a latch in hold at a few charges.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", help="subcircuit name, default the netlist's file stem")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=POOL_SIZE)
    parser.add_argument("--charge", type=float, action="append", help="charge in fC (repeatable)")
    args = parser.parse_args(argv)

    cell = args.cell or args.netlist.stem
    try:
        if not args.netlist.is_file():
            raise BenchError(f"netlist {args.netlist} not found")
        if cell not in LATCHES:
            raise BenchError(f"no bench setup for cell {cell}")
        corners = load_corners()
        if args.corner not in corners:
            raise BenchError(f"unknown corner {args.corner}")
        corner = corners[args.corner]
        runs = strike_runs(args.netlist, cell, corner, charges=args.charge or CHARGES)
        results = execute_all(runs, args.build, args.jobs)
    except BenchError as error:
        print(f"probe_qi_strike: {error}", file=sys.stderr)
        return 2

    lines, outcomes = [], {}
    for run, measured in zip(runs, results):
        key = (run.context["node"], run.context["stored"], run.context["direction"])
        flipped = upset(run, measured)
        outcomes.setdefault(key, []).append((run.context["charge"], flipped))
        lines.append(f"{run.context['node']:<4} stored {run.context['stored']}  current {run.context['direction']:<3}"
                     f"  {run.context['charge']:6g} fC  Q {measured['low_q']:6.3f} to {measured['high_q']:6.3f} V"
                     f"  PDH {measured['low_pdh']:6.3f} to {measured['high_pdh']:6.3f} V"
                     f"  NDH {measured['low_ndh']:6.3f} to {measured['high_ndh']:6.3f} V"
                     f"  {'upset' if flipped else 'held'}")

    lines.append("")
    for (node, stored, direction), results_by_charge in outcomes.items():
        smallest = smallest_upset(results_by_charge)
        charges = [charge for charge, _ in results_by_charge]
        text = f"{smallest:g} fC" if smallest is not None else f"none up to {max(charges):g} fC"
        lines.append(f"{cell} {corner.name} {node} stored {stored}, current {direction}: smallest upset {text}")
        flags = [flipped for _, flipped in sorted(results_by_charge)]
        if any(flags[index] and not flags[index + 1] for index in range(len(flags) - 1)):
            lines.append(f"  note: {node} stored {stored} holds again at a charge above one that upsets")

    summary = args.build / "probe_qi_strike" / cell / corner.name / "summary.txt"
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
