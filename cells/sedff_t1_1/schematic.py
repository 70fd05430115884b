# ------------------------------------------------------------------------
# schematic.py  sedff_t1_1, enhanced-scan flip-flop with Type-I slave
# ------------------------------------------------------------------------

import hdl21 as h

from common.clock_stage import flipflop_clocks
from common.devices import inverter
from common.seh_latch import seh_master
from common.selector import selector
from common.slaves import scan_buffers, type_one_slave

PORTS  = ("CK", "D", "SE", "SEB", "SCI_PDH", "SCI_NDH", "CNF", "Q", "SCO_PDH", "SCO_NDH", "VDD", "VSS")
OUTPUT = (1.12, 0.74)


def build() -> h.Module:
    # Flat, like sehlat_1, so that the benches and the extracted netlist
    # find the master nets under M_ and the slave nets under their own names.
    cell = h.Module(name="sedff_t1_1")
    for name in PORTS:
        cell.add(h.Port(name=name))

    flipflop_clocks(cell)
    selector(cell)
    seh_master(cell)
    type_one_slave(cell)
    scan_buffers(cell)
    inverter(cell, ("PQ", "NQ"), OUTPUT, "DH", "Q")
    return cell
