# ------------------------------------------------------------------------
# cold.py  Slow Liberty against slow devices at 25 C
# ------------------------------------------------------------------------
# The library's slow corner is ss devices at 1.08 V and 125 C, and a
# block is timed with it over 25 to 125 C. Each case simulates the
# extracted netlist at ss devices, 1.08 V and 25 C and compares the
# figure with the slow Liberty within 5 % or 2 ps:
#
#   sedff_t1_1:ss25/ck_sco_pdh_fall   CK to SCO_PDH fall, writing 0 over a
#                                     1 held for 100 ns
#   sedff_t1_1:ss25/ck_sco_ndh_rise   CK to SCO_NDH rise, writing 1 over a
#                                     0 held for 100 ns
#
# CK runs at 100 MHz with slew 0.0966 ns, and every output carries
# 23.4 fF. The command exits 0 when every case passes, 1 when one fails
# and 2 on an error.

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from history import (LIBRARIES, NETLISTS, OUTPUTS, Deck, HistoryError, cell_group, child_table,  # noqa: E402
                     flipflop_line, line, loads, lookup, pwl, simulate, timing, verdict)
from sim.runner import SimError, load_corners  # noqa: E402

BUILD = ROOT / "build" / "bench" / "cold"
SLEW  = 0.0966
LOAD  = 0.0234
COLD  = 25.0

# Measured edge of each case: its number among the rising CK edges, the
# output and its sense
CASES = {
    "sedff_t1_1:ss25/ck_sco_pdh_fall": (10, "sco_pdh", "fall"),
    "sedff_t1_1:ss25/ck_sco_ndh_rise": (20, "sco_ndh", "rise"),
}


def cold_corner():
    return dataclasses.replace(load_corners()["ss"], name="ss25", temp=COLD)


def scan_outputs(corner, netlist: Path, build: Path) -> dict:
    """Delays of every case from one run: D is 1 until edge 10 writes 0, and edge 20 writes 1 again."""
    vdd = corner.vdd
    edges = []
    for cycle in range(21):
        edges += [(5.0 + 10 * cycle, 1, SLEW), (10.0 + 10 * cycle, 0, SLEW)]
    data = [(5.0 + 10 * 9 + 5.0, 0, 0.0186), (5.0 + 10 * 19 + 5.0, 1, 0.0186)]
    body = [f"vck ck 0 pwl({pwl(0, edges, vdd)})",
            f"vd d 0 pwl({pwl(1, data, vdd)})",
            f"vsci sci 0 pwl({pwl(0, [(time, 1 - level, slew) for time, level, slew in data], vdd)})",
            "vse se 0 0", f"vseb seb 0 {vdd:g}", "vcnf cnf 0 0", flipflop_line(netlist), *loads("", LOAD * 1e-12),
            f".tran 10p {5.0 + 10 * 20 + 8:.6f}n 0 20p"]
    measures, names = [], []
    for name, (number, net, way) in CASES.items():
        start = 5.0 + 10 * number - 0.5
        label = name.split("/")[1]
        measures += [f".meas tran {label} trig v(ck) val={vdd / 2:g} td={start:.6f}n rise=1 "
                     f"targ v({net}) val={vdd / 2:g} td={start:.6f}n {way}=1",
                     f".meas tran {label}_before find v({net}) at={start:.6f}n"]
        names += [label, f"{label}_before"]
    values = simulate(Deck("scan_outputs", "sedff_t1_1", corner, netlist, body, measures, names), build)
    for name, (_, net, way) in CASES.items():
        label = name.split("/")[1]
        held = values[f"{label}_before"]
        if (way == "fall" and held < 0.9 * vdd) or (way == "rise" and held > 0.1 * vdd):
            raise HistoryError(f"{net} does not hold its old bit before the measured edge: {held:.3f} V")
    return {name: values[name.split("/")[1]] for name in CASES}


def run_cases(netlists: Path = NETLISTS, library: Path = LIBRARIES["ss"], build: Path = BUILD) -> list:
    netlist = netlists / "sedff_t1_1.spice"
    if not netlist.is_file():
        raise HistoryError(f"netlist {netlist} not found")
    _, cell = cell_group(library, "sedff_t1_1")
    delays = scan_outputs(cold_corner(), netlist, build)
    results = []
    for name, (_, net, way) in CASES.items():
        table = lookup(child_table(timing(cell, net.upper(), "CK", "rising_edge"), f"cell_{way}"), SLEW, LOAD)
        results.append(verdict({"case": name, "figure": delays[name] / 1e-9, "liberty": table, "unit": "ns"}))
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Slow Liberty against slow devices at 25 C.")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--lib", type=Path, default=LIBRARIES["ss"], help="slow Liberty")
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)
    try:
        results = run_cases(args.netlists, args.lib, args.build)
    except (HistoryError, SimError) as error:
        print(f"cold: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(line(result).replace("history ", "cold ", 1))
    return 0 if all(result["passed"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
