# ------------------------------------------------------------------------
# probe_proposed_restore.py  DH restore stacks of the Proposed slaves
# ------------------------------------------------------------------------

import sys

from bench import (LEAKAGE, RAMP, ROOT, BenchError, Run, run_probe, models_path, nanoseconds,
                   pwl, render)

BUILD     = ROOT / "build" / "probe"
MOST_JOBS = 2

VARIANTS     = ("type_i", "proposed_i", "complement")
STORED       = (0, 1)
DISTURBANCES = ("leak", "strike")

N_WIDTH = 0.50
P_WIDTH = 0.74
LENGTH  = 0.13

FORCE_START   = 1e-9
FORCE_END     = FORCE_START + RAMP + 2e-9
STOP          = FORCE_END + 0.05e-9
STRIKE_TIME   = FORCE_START + 0.1e-9
STRIKE_CHARGE = 2.0
COLLECTION    = 200e-12
TRACK         = 50e-12

# Logistic inverter for the complement gates, gain about 15 at mid-rail
INVERTER = "v = supply / (1 + exp((v({node}) - supply / 2) / 0.02))"


# ------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------

def device(name: str, kind: str, drain: str, gate: str, source: str) -> str:
    if kind == "n":
        model, bulk, width = "sg13_lv_nmos", "vss", N_WIDTH
    else:
        model, bulk, width = "sg13_lv_pmos", "vdd", P_WIDTH
    return f"x{name.lower()} {drain} {gate} {source} {bulk} {model} w={width:.2f}u l={LENGTH:.2f}u"


def stacks(variant: str) -> str:
    if variant == "type_i":
        return "* none"
    if variant == "proposed_i":
        lines = [
            device("N10", "n", "vdd", "pdh", "up"),
            device("N11", "n", "up", "dh", "up_dh"),
            device("P10", "p", "vss", "ndh", "down"),
            device("P11", "p", "down", "dh", "down_dh"),
        ]
    elif variant == "complement":
        lines = [f"b{node}b {node}b 0 {INVERTER.format(node=node)}" for node in ("pdh", "ndh", "dh")]
        lines += [
            device("PR1", "p", "up", "pdhb", "vdd"),
            device("PR2", "p", "up_dh", "dhb", "up"),
            device("NR1", "n", "down", "ndhb", "vss"),
            device("NR2", "n", "down_dh", "dhb", "down"),
        ]
    else:
        raise BenchError(f"unknown variant {variant}")
    return "\n".join(lines + ["vup   up_dh dh 0", "vdown dh down_dh 0"])


def disturbance(stored: int, kind: str) -> str:
    ends = "dh 0" if stored == 0 else "0 dh"
    if kind == "leak":
        ramp = f"0 0 {nanoseconds(FORCE_START)} 0 {nanoseconds(FORCE_START + RAMP)} {LEAKAGE:g}"
        return f"idh {ends} pwl({ramp})"
    if kind == "strike":
        peak = STRIKE_CHARGE * 1e-15 / (COLLECTION - TRACK)
        time = nanoseconds(STRIKE_TIME)
        return f"idh {ends} exp(0 {peak:.6g} {time} {TRACK * 1e12:g}p {time} {COLLECTION * 1e12:g}p)"
    raise BenchError(f"unknown disturbance {kind}")


def measures(variant: str, stored: int) -> tuple:
    window = f"from={nanoseconds(FORCE_START + RAMP)} to={nanoseconds(FORCE_END)}"
    lines = [
        f".meas tran dh_start find v(dh) at={nanoseconds(FORCE_START)}",
        f".meas tran dh_low min v(dh) {window}",
        f".meas tran dh_high max v(dh) {window}",
        f".meas tran dh_end find v(dh) at={nanoseconds(FORCE_END)}",
    ]
    names = ["dh_start", "dh_low", "dh_high", "dh_end"]
    if variant != "type_i":
        sense = "vup" if stored == 0 else "vdown"
        lines += [
            f".meas tran drive_avg avg i({sense}) {window}",
            f".meas tran drive_max max i({sense}) {window}",
            f".meas tran drive_end find i({sense}) at={nanoseconds(FORCE_END)}",
        ]
        names += ["drive_avg", "drive_max", "drive_end"]
    return "\n".join(lines), names


def restore_runs(corner, variants=VARIANTS, disturbances=DISTURBANCES) -> list:
    runs = []
    for variant in variants:
        for stored in STORED:
            # Stored 0 has PDH struck to 1, stored 1 has NDH struck to 0.
            pdh = pwl(stored, [(FORCE_START, 1)] if stored == 0 else [], corner.vdd)
            ndh = pwl(stored, [(FORCE_START, 0)] if stored == 1 else [], corner.vdd)
            for kind in disturbances:
                case = f"stored{stored}_{kind}"
                text, names = measures(variant, stored)
                values = {
                    "variant": variant,
                    "corner": corner.name,
                    "case": case,
                    "models": models_path(),
                    "section": corner.section,
                    "temp": f"{corner.temp:g}",
                    "vdd": f"{corner.vdd:g}",
                    "pdh": pdh,
                    "ndh": ndh,
                    "stacks": stacks(variant),
                    "disturbance": disturbance(stored, kind),
                    "step": "5p",
                    "max_step": "10p",
                    "stop": nanoseconds(STOP),
                    "measures": text,
                }
                runs.append(Run("probe_proposed_restore", variant, corner, case,
                                render("probe_proposed_restore.sp", values), names,
                                {"variant": variant, "stored": stored, "kind": kind}))
    return runs


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

def table(runs: list, results: list) -> list:
    lines = [f"{'variant':<11} {'stored':>6} {'disturbance':<11} {'DH start':>8} {'DH low':>7} {'DH high':>7}"
             f" {'DH end':>7} {'drive avg':>10} {'drive max':>10} {'drive end':>10}"]
    for run, measured in zip(runs, results):
        context = run.context
        row = (f"{context['variant']:<11} {context['stored']:>6} {context['kind']:<11}"
               f" {measured['dh_start']:8.4f} {measured['dh_low']:7.4f} {measured['dh_high']:7.4f}"
               f" {measured['dh_end']:7.4f}")
        if "drive_avg" in measured:
            row += "".join(f" {measured[name]:10.3e}" for name in ("drive_avg", "drive_max", "drive_end"))
        else:
            row += f" {'-':>10} {'-':>10} {'-':>10}"
        lines.append(row)
    return lines


def summary(runs: list, results: list, corner) -> list:
    lines = table(runs, results)
    lines.append("")
    lines.append(f"{corner.name}: volts, drive in amperes, positive towards the held level, "
                 f"window {nanoseconds(FORCE_START + RAMP)} to {nanoseconds(FORCE_END)}, "
                 f"leak {LEAKAGE:g} A, strike {STRIKE_CHARGE:g} fC")
    return lines


def main(argv=None) -> int:
    return run_probe("probe_proposed_restore", "DH of a slave block while PDH or NDH is held at its struck value.",
                     restore_runs, summary, argv, MOST_JOBS, BUILD)


if __name__ == "__main__":
    sys.exit(main())
