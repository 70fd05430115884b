# ------------------------------------------------------------------------
# table.py  Checked entries of the cell table
# ------------------------------------------------------------------------

import tomllib
from pathlib import Path

DIRECTIONS  = ("input", "output", "inout")
USES        = ("signal", "power", "ground")
SUPPLY_USES = ("power", "ground")


class TableError(Exception):
    pass


def read_entry(path, cell) -> dict:
    """The entry of cell, with its pins, and a direction and use for each.

    A pin without a use is a signal, and the entry comes back with every
    pin's use filled in.
    """
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"cell table {path} does not exist") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"cell table {path} is not valid TOML ({error})") from None

    entry = table.get(cell)
    if not isinstance(entry, dict):
        raise TableError(f"cell table {path} has no entry [{cell}]")
    pins = entry.get("pins")
    if not isinstance(pins, list) or not pins or not all(isinstance(pin, str) for pin in pins):
        raise TableError(f"[{cell}] in {path} has no list of pins")
    if len(set(pins)) != len(pins):
        raise TableError(f"[{cell}] in {path} lists a pin twice")

    directions = entry.get("direction", {})
    uses = entry.get("use", {})
    if not isinstance(directions, dict) or not isinstance(uses, dict):
        raise TableError(f"[{cell}] in {path} needs direction and use as tables keyed by pin")
    if stray := sorted((set(directions) | set(uses)) - set(pins)):
        raise TableError(f"[{cell}] in {path} names {', '.join(stray)}, which is not in its pins")

    for pin in pins:
        direction = directions.get(pin)
        if not isinstance(direction, str) or direction not in DIRECTIONS:
            raise TableError(f"pin {pin} of [{cell}] in {path} has direction {direction!r}, "
                             f"expected one of {', '.join(DIRECTIONS)}")
        use = uses.get(pin, "signal")
        if not isinstance(use, str) or use not in USES:
            raise TableError(f"pin {pin} of [{cell}] in {path} has use {use!r}, expected one of {', '.join(USES)}")
    return entry | {"use": {pin: uses.get(pin, "signal") for pin in pins}}


def latch_pins(entry: dict, path, cell) -> dict:
    """Data, enable and output pins of a latch entry."""
    roles = entry.get("latch")
    if not isinstance(roles, dict) or sorted(roles) != ["data", "enable", "output"]:
        raise TableError(f"[{cell}] in {path} needs latch = {{ data, enable, output }}")
    if stray := sorted(pin for pin in roles.values() if pin not in entry["pins"]):
        raise TableError(f"[{cell}] in {path} gives its latch {', '.join(map(str, stray))}, which is not in its pins")
    return dict(roles)
