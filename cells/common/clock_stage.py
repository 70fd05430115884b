# ------------------------------------------------------------------------
# clock_stage.py  Local clock phases from the cell clock pin
# ------------------------------------------------------------------------

import hdl21 as h

from common.devices import inverter

# Widths in um as (pmos, nmos)
FIRST  = (0.74, 0.50)
SECOND = (0.74, 0.50)
SPLIT  = (0.50, 0.36)


def clock_stage(cell: h.Module, clock: str, inverted: str = "CKB", buffered: str = "CK"):
    """Add the two clock inverters, clock to inverted to buffered."""
    inverter(cell, ("PK1", "NK1"), FIRST, clock, inverted)
    inverter(cell, ("PK2", "NK2"), SECOND, inverted, buffered)


def flipflop_clocks(cell: h.Module):
    """Add CKN and CKP from the CK pin, and CNFB from the CNF pin.

    CKN is high while the master is transparent and CKP while the slave
    is. Both latches take the same two phases.
    """
    clock_stage(cell, "CK", inverted="CKN", buffered="CKP")
    inverter(cell, ("PF", "NF"), SPLIT, "CNF", "CNFB")
