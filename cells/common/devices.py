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
