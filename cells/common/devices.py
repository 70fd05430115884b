# ------------------------------------------------------------------------
# devices.py  Thin-oxide MOS and net helpers for schematics
# ------------------------------------------------------------------------

import hdl21 as h

LENGTH = 0.13 * h.prefix.µ


def net(cell: h.Module, name: str):
    """Return the port or signal called name, creating a signal if needed."""
    existing = cell.get(name)
    if existing is not None:
        return existing
    return cell.add(h.Signal(name=name))


def mos(cell: h.Module, name: str, kind: str, width: float, drain: str, gate: str, source: str):
    """Add one sg13_lv device, width in um, bulk on the cell's own supply."""
    if kind == "n":
        primitive, bulk = h.Nmos, "VSS"
    elif kind == "p":
        primitive, bulk = h.Pmos, "VDD"
    else:
        raise ValueError(f"device {name}: kind must be 'n' or 'p', not {kind!r}")

    device = primitive(w=width * h.prefix.µ, l=LENGTH, family=h.MosFamily.CORE)
    instance = device(d=net(cell, drain), g=net(cell, gate), s=net(cell, source), b=net(cell, bulk))
    return cell.add(instance, name=name)


def inverter(cell: h.Module, names: tuple, widths: tuple, input: str, output: str):
    """Add a static inverter, names and widths given as (pmos, nmos)."""
    mos(cell, names[0], "p", widths[0], output, input, "VDD")
    mos(cell, names[1], "n", widths[1], output, input, "VSS")


def add_devices(cell: h.Module, table: tuple, nets: dict = None, prefix: str = ""):
    """Add the rows of a device table (name, kind, width, drain, gate, source).

    Nets named in nets are connected as mapped and the supplies as they
    are. Every other net, and every device name, takes the prefix, so the
    same table can be placed twice in one flat cell.
    """
    nets = nets or {}

    def rename(name: str) -> str:
        if name in ("VDD", "VSS"):
            return name
        return nets.get(name, prefix + name)

    for name, kind, width, drain, gate, source in table:
        mos(cell, prefix + name, kind, width, rename(drain), rename(gate), rename(source))
