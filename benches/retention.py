# ------------------------------------------------------------------------
# retention.py  Retention bench of latches and flip-flops, CNF low
# ------------------------------------------------------------------------

import sys
from pathlib import Path

from bench import (LEAKAGE, WINDOW, Run, fine_steps, load_corners, logic_level, movement, q_unchanged, read_pending,
                   render, retention_verdict, sort_misses, worst_margin)
from flipflop import (FLIPFLOPS, PERIOD, Waves, cell_nets, command, deck_values, edge, instance_line, nanoseconds,
                      probe, strike_direction)

LEVELS       = ("ck_low", "ck_high")
DATA_FLIP    = 1.0e-9
PRIOR_CHECK  = 0.1e-9
WINDOW_START = 12e-9
FINE_SETTLE  = 10e-9
STEP         = "1n"
MAX_STEP     = "2n"


def retention_waves(level: str, stored: int, previous: int) -> Waves:
    """Previous bit at the first edge, stored bit at the second, then the clock stops.

    With CK stopped high the master holds and D turns against the stored
    bit. With CK stopped low the master is transparent and D keeps the
    stored bit, while the slave holds.
    """
    if level not in LEVELS:
        raise ValueError(f"retention level {level!r}")
    if stored not in (0, 1) or previous not in (0, 1):
        raise ValueError(f"retention bits {stored!r} over {previous!r}")
    waves = Waves(ck=0, se=0, seb=1, cnf=0, d=previous, sci=1 - previous)
    waves.at(edge(0) + PERIOD / 2 + DATA_FLIP, d=stored, sci=1 - stored)
    if level == "ck_high":
        waves.clock(0, 1, stop_high=True)
        waves.at(edge(1) + DATA_FLIP, d=1 - stored, sci=stored)
    else:
        waves.clock(0, 1)
    return waves


def retention_runs(netlist: Path, cell: str, corners: list) -> list:
    flipflop = FLIPFLOPS[cell]
    start, stop = WINDOW_START, WINDOW_START + WINDOW
    window = f"from={nanoseconds(start)} to={nanoseconds(stop)}"
    runs = []
    for corner in corners:
        for level in LEVELS:
            for stored in (0, 1):
                for previous in (0, 1):
                    case = f"{level}_{stored}_over_{previous}"
                    injections = []
                    for node in flipflop.storage:
                        target = probe(node)
                        ends = f"0 {target}" if strike_direction(node, stored) == "in" else f"{target} 0"
                        ramp = f"0 0 {nanoseconds(start)} 0 {nanoseconds(start + 1e-9)} {LEAKAGE:g}"
                        injections.append(f"ileak_{node.lower()} {ends} pwl({ramp})")

                    measures = [f".meas tran prior_q find v(q) at={nanoseconds(edge(1) - PRIOR_CHECK)}"]
                    names = ["prior_q"]
                    for node in flipflop.storage + flipflop.watched + flipflop.outputs:
                        key = node.lower()
                        target = key if node in flipflop.outputs else probe(node)
                        measures += [f".meas tran start_{key} find v({target}) at={nanoseconds(start)}",
                                     f".meas tran low_{key} min v({target}) {window}",
                                     f".meas tran high_{key} max v({target}) {window}"]
                        names += [f"start_{key}", f"low_{key}", f"high_{key}"]

                    values = deck_values("retention", cell, corner, netlist, case,
                                         retention_waves(level, stored, previous),
                                         [instance_line(netlist, cell, cell_nets())], "\n".join(measures), stop,
                                         injections="\n".join(injections), fine=fine_steps(start + FINE_SETTLE),
                                         step=STEP, max_step=MAX_STEP)
                    runs.append(Run("retention", cell, corner, case, render("flipflop.sp", values), names,
                                    {"stored": stored, "previous": previous, "flipflop": flipflop}))
    return runs


def judge_retention(run: Run, measured: dict) -> dict:
    vdd, stored, previous = run.corner.vdd, run.context["stored"], run.context["previous"]
    flipflop = run.context["flipflop"]

    def moved(node: str) -> float:
        key = node.lower()
        return movement(measured[f"start_{key}"], measured[f"low_{key}"], measured[f"high_{key}"])

    verdict = retention_verdict({node: moved(node) for node in flipflop.storage}, vdd)
    lines = []
    prior_ok = logic_level(measured["prior_q"], vdd) == previous
    lines.append(f"  Q        before the write {measured['prior_q']:6.3f} V  expect {previous}"
                 f"  {'ok' if prior_ok else 'FAIL'}")
    for node in flipflop.storage:
        key, margin = node.lower(), verdict["margins"][node]
        lines.append(f"  {node:<8} start {measured[f'start_{key}']:6.3f} V  moved {moved(node) * 1e3:7.2f} mV"
                     f"  margin {margin * 1e3:7.2f} mV  {'ok' if margin >= 0 else 'FAIL'}")
    for node in flipflop.watched:
        key = node.lower()
        lines.append(f"  {node:<8} start {measured[f'start_{key}']:6.3f} V  moved {moved(node) * 1e3:7.2f} mV"
                     f"  (watched, not a storage node)")
    outputs_ok = True
    for node in flipflop.outputs:
        key = node.lower()
        ok = q_unchanged(measured[f"start_{key}"], measured[f"low_{key}"], measured[f"high_{key}"], stored, vdd)
        outputs_ok &= ok
        lines.append(f"  {node:<8} start {measured[f'start_{key}']:6.3f} V  range {measured[f'low_{key}']:6.3f}"
                     f" to {measured[f'high_{key}']:6.3f} V  expect {stored}  {'ok' if ok else 'FAIL'}")
    node, margin = worst_margin(verdict["margins"].items())
    lines.append(f"  limit {verdict['limit'] * 1e3:.1f} mV, run margin {margin * 1e3:.2f} mV at {node}")
    return {"passed": verdict["passed"] and outputs_ok and prior_ok, "lines": lines, "margins": verdict["margins"]}


def summarise(cell: str, corner: str, entries: list) -> list:
    label, margin = worst_margin((f"{entry['case']} {node}", margin) for entry in entries
                                 for node, margin in entry["margins"].items())
    return [f"retention {cell} {corner}: margin {margin * 1e3:.2f} mV ({label})"]


def known_misses(report: dict, echo=print) -> dict:
    """Failing runs listed on signoff/pending pass as known misses.

    A failing run without a row, or a listed run that passes, fails.
    """
    names = sorted({run["corner"] for run in report["runs"]})
    rows = {key: reason for key, reason in read_pending(report["cell"], load_corners()).items()
            if key[0] in names}
    misses = sort_misses(report["runs"], rows, report["cell"])
    for line in misses["known"] + misses["problems"]:
        echo(line)
    return report | {"passed": not misses["problems"]}


def main(argv=None) -> int:
    return command("retention", "Retention with the clock stopped at each level, 1 nA on every storage node.",
                   retention_runs, judge_retention, argv, summarise=summarise, latch_bench="retention",
                   settle=known_misses)


if __name__ == "__main__":
    sys.exit(main())
