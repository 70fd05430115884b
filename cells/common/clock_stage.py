# ------------------------------------------------------------------------
# clock_stage.py  Local clock phases from the cell clock pin
# ------------------------------------------------------------------------

import hdl21 as h

from common.devices import inverter

# Widths in um as (pmos, nmos)
FIRST  = (0.74, 0.50)
SECOND = (0.74, 0.50)


def clock_stage(cell: h.Module, clock: str, inverted: str = "CKB", buffered: str = "CK"):
    """Add the two clock inverters, clock to inverted to buffered."""
    inverter(cell, ("PK1", "NK1"), FIRST, clock, inverted)
    inverter(cell, ("PK2", "NK2"), SECOND, inverted, buffered)
