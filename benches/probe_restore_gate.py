# ------------------------------------------------------------------------
# probe_restore_gate.py  Restore pair gate under copy strikes
# ------------------------------------------------------------------------

import math
import sys

from bench import ROOT, BenchError, Run, models_path, nanoseconds, render, run_probe, strike_direction

BUILD     = ROOT / "build" / "probe"
MOST_JOBS = 2

VARIANTS = ("qs_gated", "qr_gated")
CASES    = (("NDH", 1), ("PDH", 0))
CHARGE   = 100.0

COLLECTION = 200e-12
TRACK      = 50e-12

STRIKE_TIME = 1e-9
UPSET_DELAY = 5e-9
READ_TIME   = STRIKE_TIME + UPSET_DELAY
STOP        = READ_TIME + 0.05e-9

PAIR_WIDTH = 0.15
PAIR_GATES = {"qs_gated": "qs", "qr_gated": "qr"}

# name   kind  width  drain  gate  source
QR_INVERTER = (
    ("PR",  "p",  0.74,  "qr",  "ds",  "vdd"),
    ("NR",  "n",  0.50,  "qr",  "ds",  "vss"),
)

WATCHED  = ("dh", "q", "pdh", "ndh", "ds", "qs", "qr")
EXTREMES = ("pdh", "ndh", "ds", "qs", "qr")


# ------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------

def device_line(name: str, kind: str, width: float, drain: str, gate: str, source: str) -> str:
    model, bulk = ("sg13_lv_nmos", "vss") if kind == "n" else ("sg13_lv_pmos", "vdd")
    return f"x{name.lower()} {drain} {gate} {source} {bulk} {model} w={width:.2f}u l=0.13u"


def pair_devices(variant: str) -> tuple:
    if variant not in PAIR_GATES:
        raise BenchError(f"unknown variant {variant}")
    gate = PAIR_GATES[variant]
    pairs = (
        ("P10", "p", PAIR_WIDTH, "n1011", "ndh", "vdd"),
        ("P11", "p", PAIR_WIDTH, "ds",    gate,  "n1011"),
        ("N11", "n", PAIR_WIDTH, "ds",    gate,  "n1110"),
        ("N10", "n", PAIR_WIDTH, "n1110", "pdh", "vss"),
    )
    return (QR_INVERTER if variant == "qr_gated" else ()) + pairs


def pairs(variant: str) -> str:
    return "\n".join(device_line(*device) for device in pair_devices(variant))


def watched(variant: str) -> tuple:
    return WATCHED if variant == "qr_gated" else tuple(node for node in WATCHED if node != "qr")


def strike_ends(node: str, stored: int) -> tuple:
    target = node.lower()
    return ("0", target) if strike_direction(node, stored) == "in" else (target, "0")


def measures(variant: str) -> tuple:
    window = f"from={nanoseconds(STRIKE_TIME)} to={nanoseconds(READ_TIME)}"
    lines, names = [], []
    for node in ("dh", "q"):
        lines += [f".meas tran start_{node} find v({node}) at={nanoseconds(STRIKE_TIME)}",
                  f".meas tran end_{node} find v({node}) at={nanoseconds(READ_TIME)}"]
        names += [f"start_{node}", f"end_{node}"]
    for node in watched(variant):
        lines += [f".meas tran low_{node} min v({node}) {window}",
                  f".meas tran high_{node} max v({node}) {window}"]
        names += [f"low_{node}", f"high_{node}"]
    return "\n".join(lines), names


def case_name(node: str, stored: int, charge: float) -> str:
    return f"stored{stored}_{node.lower()}_{charge:g}fc".replace(".", "p")


def gate_runs(corner, variants=VARIANTS, cases=CASES, charge: float = CHARGE) -> list:
    runs = []
    for variant in variants:
        text, names = measures(variant)
        for node, stored in cases:
            case = case_name(node, stored, charge)
            source, sink = strike_ends(node, stored)
            values = {
                "variant": variant,
                "corner": corner.name,
                "case": case,
                "models": models_path(),
                "section": corner.section,
                "temp": f"{corner.temp:g}",
                "vdd": f"{corner.vdd:g}",
                "data": f"{(1 - stored) * corner.vdd:g}",
                "held": f"{(1 - stored) * corner.vdd:g}",
                "pairs": pairs(variant),
                "strike_from": source,
                "strike_to": sink,
                "peak": f"{charge * 1e-15 / (COLLECTION - TRACK):.6g}",
                "strike_time": nanoseconds(STRIKE_TIME),
                "step": "5p",
                "max_step": "10p",
                "stop": nanoseconds(STOP),
                "measures": text,
            }
            runs.append(Run("probe_restore_gate", variant, corner, case, render("probe_restore_gate.sp", values),
                            names, {"variant": variant, "node": node, "stored": stored, "charge": charge}))
    return runs


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

def reads(level: int, value: float, vdd: float) -> bool:
    if not math.isfinite(value):
        raise BenchError(f"node voltage {value!r}")
    return value > vdd / 2 if level else value < vdd / 2


def outcome(stored: int, measured: dict, vdd: float) -> str:
    """held, upset, or unsettled when the stored state was not in place at the strike.

    DH holds the complement of the stored bit and Q the bit itself.
    """
    if not (reads(1 - stored, measured["start_dh"], vdd) and reads(stored, measured["start_q"], vdd)):
        return "unsettled"
    if reads(1 - stored, measured["end_dh"], vdd) and reads(stored, measured["end_q"], vdd):
        return "held"
    return "upset"


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

def table(runs: list, results: list, vdd: float) -> list:
    header = f"{'variant':<9} {'stored':>6} {'struck':<6} {'fC':>6} {'DH end':>7} {'Q end':>7}"
    for node in EXTREMES:
        header += f" {node.upper() + ' min':>8} {node.upper() + ' max':>8}"
    lines = [header + "  result"]
    for run, measured in zip(runs, results):
        context = run.context
        row = (f"{context['variant']:<9} {context['stored']:>6} {context['node']:<6} {context['charge']:>6g}"
               f" {measured['end_dh']:7.3f} {measured['end_q']:7.3f}")
        for node in EXTREMES:
            if f"low_{node}" in measured:
                row += f" {measured[f'low_{node}']:8.3f} {measured[f'high_{node}']:8.3f}"
            else:
                row += f" {'-':>8} {'-':>8}"
        lines.append(row + "  " + outcome(context["stored"], measured, vdd))
    return lines


def summary(runs: list, results: list, corner) -> list:
    lines = table(runs, results, corner.vdd)
    lines.append("")
    lines.append(f"{corner.name}: volts, strike at {nanoseconds(STRIKE_TIME)}, DH and Q read "
                 f"{nanoseconds(UPSET_DELAY)} later against {corner.vdd / 2:.2f} V, extremes between the two, "
                 f"CK and CNF low, D against the stored bit")
    return lines


def main(argv=None) -> int:
    return run_probe("probe_restore_gate", "Proposed-II slave in hold with PDH or NDH struck, pairs gated by QS or QR.",
                     gate_runs, summary, argv, MOST_JOBS, BUILD)


if __name__ == "__main__":
    sys.exit(main())
