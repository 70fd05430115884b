#!/usr/bin/env python3
# ------------------------------------------------------------------------
# census.py  Instances of each library cell in the block's Verilog
# ------------------------------------------------------------------------
"""Instances of each library cell in the block, at least eight of each."""

import argparse
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

MIN_INSTANCES = 8

COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*$", re.S)
DECLARATION = {"input", "output", "inout", "wire", "reg", "assign", "genvar",
               "parameter", "localparam"}


class CensusError(Exception):
    pass


def library_cells(config_path):
    """The cells of [library] cells in a sign-off configuration."""
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CensusError(f"{config_path}: {error}") from error
    cells = config.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise CensusError(f"{config_path}: [library] cells is missing or not a list of names")
    return cells


def count_instances(text, source="<verilog>"):
    """Instances per cell type in one structural module.

    Every statement of the module body must be a declaration or an
    instance; anything else (a generate loop, an always block) is refused,
    because a count read past it would be wrong.
    """
    text = COMMENT.sub("", text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise CensusError(f"{source}: expected one module, found {len(modules)}")
    _name, _ports, body = modules[0]
    counts = Counter()
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        first = statement.split(None, 1)[0]
        if first in DECLARATION:
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise CensusError(f"{source}: cannot read the statement '{statement[:60]}'")
        counts[match.group(1)] += 1
    if not counts:
        raise CensusError(f"{source}: the module has no instances")
    return counts


def short_cells(cells, counts, least=MIN_INSTANCES):
    """The cells of the library used fewer than `least` times, with their counts."""
    return {cell: counts.get(cell, 0) for cell in cells if counts.get(cell, 0) < least}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/sehcells.toml")
    parser.add_argument("--verilog", default="block/sehblock.v")
    args = parser.parse_args(argv)
    try:
        cells = library_cells(args.config)
        path = Path(args.verilog)
        counts = count_instances(path.read_text(), str(path))
    except (CensusError, OSError) as error:
        print(f"census: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        print(f"{cell:16s} {counts.get(cell, 0):4d}")
    short = short_cells(cells, counts)
    for cell, count in short.items():
        print(f"census: {cell} has {count} instances in {path}, fewer than {MIN_INSTANCES}",
              file=sys.stderr)
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
