# ------------------------------------------------------------------------
# probe_slave_hold.py  PDH and NDH hold paths of a split slave
# ------------------------------------------------------------------------

import sys

from bench import (DATA_FLIP, LEAKAGE, RETENTION_LIMIT, ROOT, WINDOW, WINDOW_START, WRITE_CLOSE, WRITE_OPEN,
                   BenchError, Run, run_probe, models_path, movement, nanoseconds, pwl, render)

BUILD     = ROOT / "build" / "probe"
MOST_JOBS = 2

VARIANTS = ("cnf_gated", "drain_inverter")
STORED   = (0, 1)
WATCHED  = ("pdh", "ndh", "ds")

# name   kind  width  drain  gate   source
CNF_GATED = (
    ("PC", "p",  0.50,  "n2c", "cnf",  "qi"),
    ("P2", "p",  0.50,  "n23", "ndh",  "n2c"),
    ("P3", "p",  0.50,  "pdh", "ck",   "n23"),
    ("NC", "n",  0.50,  "n3c", "cnfb", "qi"),
    ("N2", "n",  0.50,  "n32", "pdh",  "n3c"),
    ("N3", "n",  0.50,  "ndh", "ckb",  "n32"),
)

DRAIN_INVERTER = (
    ("PS", "p",  0.74,  "qs",  "ds",   "vdd"),
    ("NS", "n",  0.50,  "qs",  "ds",   "vss"),
    ("P2", "p",  0.50,  "n23", "ndh",  "qs"),
    ("P3", "p",  0.50,  "pdh", "ck",   "n23"),
    ("N2", "n",  0.50,  "n32", "pdh",  "qs"),
    ("N3", "n",  0.50,  "ndh", "ckb",  "n32"),
)

HOLD_PATHS = {"cnf_gated": CNF_GATED, "drain_inverter": DRAIN_INVERTER}


def hold_path(variant: str) -> str:
    if variant not in HOLD_PATHS:
        raise BenchError(f"unknown variant {variant}")
    lines = []
    for name, kind, width, drain, gate, source in HOLD_PATHS[variant]:
        model, bulk = ("sg13_lv_nmos", "vss") if kind == "n" else ("sg13_lv_pmos", "vdd")
        lines.append(f"x{name.lower()} {drain} {gate} {source} {bulk} {model} w={width:.2f}u l=0.13u")
    return "\n".join(lines)


def measures() -> tuple:
    stop = WINDOW_START + WINDOW
    window = f"from={nanoseconds(WINDOW_START)} to={nanoseconds(stop)}"
    lines, names = [], []
    for node in WATCHED:
        lines += [
            f".meas tran start_{node} find v({node}) at={nanoseconds(WINDOW_START)}",
            f".meas tran low_{node} min v({node}) {window}",
            f".meas tran high_{node} max v({node}) {window}",
            f".meas tran end_{node} find v({node}) at={nanoseconds(stop)}",
        ]
        names += [f"start_{node}", f"low_{node}", f"high_{node}", f"end_{node}"]
    return "\n".join(lines), names


def hold_runs(corner, variants=VARIANTS) -> list:
    # CNF stays high throughout, so the write goes to PDH and NDH only.
    clock = [(WRITE_OPEN, 1), (WRITE_CLOSE, 0)]
    leak = f"0 0 {nanoseconds(WINDOW_START)} 0 {nanoseconds(WINDOW_START + 1e-9)} {LEAKAGE:g}"
    text, names = measures()
    runs = []
    for variant in variants:
        for stored in STORED:
            case = f"stored{stored}"
            values = {
                "variant": variant,
                "corner": corner.name,
                "case": case,
                "models": models_path(),
                "section": corner.section,
                "temp": f"{corner.temp:g}",
                "vdd": f"{corner.vdd:g}",
                "clock": pwl(0, clock, corner.vdd),
                "clock_bar": pwl(1, [(time, 1 - level) for time, level in clock], corner.vdd),
                "cnf": f"{corner.vdd:g}",
                "cnfb": "0",
                "data": pwl(stored, [(DATA_FLIP, 1 - stored)], corner.vdd),
                "hold_path": hold_path(variant),
                "leak": leak,
                "step": "1n",
                "max_step": "2n",
                "stop": nanoseconds(WINDOW_START + WINDOW),
                "measures": text,
            }
            runs.append(Run("probe_slave_hold", variant, corner, case, render("probe_slave_hold.sp", values), names,
                            {"variant": variant, "stored": stored}))
    return runs


def table(runs: list, results: list, vdd: float) -> list:
    limit = RETENTION_LIMIT * vdd
    lines = [f"{'variant':<15} {'stored':>6} {'node':<4} {'start':>7} {'low':>7} {'high':>7} {'end':>7}"
             f" {'moved':>7} {'margin':>8}"]
    for run, measured in zip(runs, results):
        for node in WATCHED:
            start, low, high, end = (measured[f"{key}_{node}"] for key in ("start", "low", "high", "end"))
            moved = movement(start, low, high)
            lines.append(f"{run.context['variant']:<15} {run.context['stored']:>6} {node.upper():<4}"
                         f" {start:7.3f} {low:7.3f} {high:7.3f} {end:7.3f} {moved:7.3f} {limit - moved:8.3f}")
    return lines


def summary(runs: list, results: list, corner) -> list:
    lines = table(runs, results, corner.vdd)
    lines.append("")
    lines.append(f"{corner.name}: volts, window {nanoseconds(WINDOW_START)} to {nanoseconds(WINDOW_START + WINDOW)},"
                 f" {LEAKAGE:g} A into PDH and out of NDH, limit {RETENTION_LIMIT * corner.vdd:.3f} V")
    return lines


def main(argv=None) -> int:
    return run_probe("probe_slave_hold", "PDH and NDH of a slave held with CNF high and CK low.",
                     hold_runs, summary, argv, MOST_JOBS, BUILD)


if __name__ == "__main__":
    sys.exit(main())
