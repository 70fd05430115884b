# ------------------------------------------------------------------------
# schematic.py  sehlat_1, SEH latch transparent while GATE is high
# ------------------------------------------------------------------------

import hdl21 as h

from common.clock_stage import clock_stage
from common.devices import inverter, net
from common.seh_latch import seh_latch

PORTS  = ("D", "GATE", "Q", "VDD", "VSS")
OUTPUT = (1.12, 0.74)


def build() -> h.Module:
    # The cell is kept flat so that the inner nets carry the same names in
    # the schematic and in the extracted netlist, which the benches probe.
    cell = h.Module(name="sehlat_1")
    for name in PORTS:
        cell.add(h.Port(name=name))
    for name in ("CK", "CKB", "DH"):
        net(cell, name)

    clock_stage(cell, "GATE")
    seh_latch(cell)
    inverter(cell, ("PQ", "NQ"), OUTPUT, "DH", "Q")
    return cell
