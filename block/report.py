#!/usr/bin/env python3
# ------------------------------------------------------------------------
# report.py  Figures of the routed block, for doc/block.rst
# ------------------------------------------------------------------------
"""Figures of the routed block as a reStructuredText table.

The wall time comes from build/block/flow/wall_seconds, which `make block`
writes, and the rest from the flow's own metrics files.
"""

import argparse
import json
import math
import sys
from pathlib import Path

# (figure printed, metrics file, key, format)
FIGURES = [
    ("instances, fill cells aside", "6_report.json", "finish__design__instance__count", "{:.0f}"),
    ("sequential cells", "6_report.json", "finish__design__instance__count__class:sequential_cell", "{:.0f}"),
    ("fill cells", "6_report.json", "finish__design__instance__count__class:fill_cell", "{:.0f}"),
    ("cell area, um2", "6_report.json", "finish__design__instance__area", "{:.1f}"),
    ("core area, um2", "6_report.json", "finish__design__core__area", "{:.1f}"),
    ("utilisation, %", "6_report.json", "finish__design__instance__utilization", "{:.1f}"),
    ("routed wirelength, um", "5_2_route.json", "detailedroute__route__wirelength", "{:.0f}"),
    ("worst setup slack, ns", "6_report.json", "finish__timing__setup__ws", "{:.3f}"),
    ("worst hold slack, ns", "6_report.json", "finish__timing__hold__ws", "{:.3f}"),
]
PERCENT = {"finish__design__instance__utilization"}


class ReportError(Exception):
    pass


def load_metrics(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return data


def figure(metrics, key, source):
    if key not in metrics:
        raise ReportError(f"{source}: no figure {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: figure {key} is not a finite number: {value!r}")
    return float(value)


def wall_time(path):
    """Seconds and cores from the line '<seconds> <cores>'."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    if len(words) != 2 or not all(word.isdigit() for word in words):
        raise ReportError(f"{path}: expected '<seconds> <cores>', found {' '.join(words)!r}")
    return int(words[0]), int(words[1])


def rows(work, design, platform):
    logs = Path(work) / "logs" / platform / design / "base"
    loaded = {}
    table = []
    for label, name, key, form in FIGURES:
        if name not in loaded:
            loaded[name] = load_metrics(logs / name)
        value = figure(loaded[name], key, logs / name)
        if key in PERCENT:
            value *= 100.0
        table.append((label, form.format(value)))
    seconds, cores = wall_time(Path(work) / "wall_seconds")
    table.append((f"flow wall time on {cores} cores, s", str(seconds)))
    return table


def render(table):
    width = max(len(label) for label, _ in table)
    value_width = max(len(value) for _, value in table)
    rule = "=" * width + "  " + "=" * value_width
    lines = [rule, f"{'figure':{width}s}  {'value':>{value_width}s}", rule]
    lines += [f"{label:{width}s}  {value:>{value_width}s}" for label, value in table]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", required=True)
    parser.add_argument("--design", required=True)
    parser.add_argument("--platform", required=True)
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(render(rows(args.work, args.design, args.platform)))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
