# ------------------------------------------------------------------------
# slaves.py  Slave latches and scan outputs of the flip-flops
# ------------------------------------------------------------------------

import hdl21 as h

from common.devices import add_devices, inverter

# ------------------------------------------------------------------------
# Type-I slave
# ------------------------------------------------------------------------
# The slave reads M_Q and is transparent while CKP is high. P8 and N8 sit
# in the clocked inverter and P9 and N9 join DS to DH, so CNF high leaves
# DH holding Q on its own capacitance.
#
# name    kind  width  drain  gate    source
TYPE_ONE = (
    ("P5",  "p",  0.74,  "n56", "M_Q",  "VDD"),
    ("P6",  "p",  0.74,  "n68", "CKN",  "n56"),
    ("P8",  "p",  0.74,  "DH",  "CNF",  "n68"),
    ("N8",  "n",  0.50,  "DH",  "CNFB", "n86"),
    ("N6",  "n",  0.50,  "n86", "CKP",  "n65"),
    ("N5",  "n",  0.50,  "n65", "M_Q",  "VSS"),
    ("P4",  "p",  0.50,  "PDH", "CKN",  "M_Q"),
    ("N4",  "n",  0.50,  "NDH", "CKP",  "M_Q"),
    ("P1",  "p",  0.74,  "DS",  "PDH",  "VDD"),
    ("N1",  "n",  0.50,  "DS",  "NDH",  "VSS"),
    ("P9",  "p",  0.74,  "DH",  "CNF",  "DS"),
    ("N9",  "n",  0.50,  "DH",  "CNFB", "DS"),
)

# Hold path of PDH and NDH
# The stacks are fed from QS, an inverter on DS, and never from DH. With
# CNF high DH holds L while PDH and NDH carry S, and stacks fed from DH
# would copy L into S on every falling CK.
HOLD_PATH = (
    ("P2",  "p",  0.50,  "n23", "NDH",  "QS"),
    ("P3",  "p",  0.50,  "PDH", "CKP",  "n23"),
    ("N2",  "n",  0.50,  "n32", "PDH",  "QS"),
    ("N3",  "n",  0.50,  "NDH", "CKN",  "n32"),
)

HOLD_INVERTER = (0.74, 0.50)


def type_one_slave(cell: h.Module):
    """Add the Type-I slave on M_Q, with storage nodes PDH, NDH, DS and DH."""
    add_devices(cell, TYPE_ONE)
    inverter(cell, ("PS", "NS"), HOLD_INVERTER, "DS", "QS")
    add_devices(cell, HOLD_PATH)


# ------------------------------------------------------------------------
# Scan outputs
# ------------------------------------------------------------------------
# PDH rests a threshold above 0 V and NDH a threshold below VDD, so the
# first inverter of each buffer is skewed to switch away from the
# degraded level.
#
# Widths in um as (pmos, nmos)
PDH_FIRST   = (0.74, 0.30)
NDH_FIRST   = (0.30, 0.74)
SCAN_OUTPUT = (0.74, 0.50)


def scan_buffers(cell: h.Module):
    """Add SCO_PDH and SCO_NDH, two inverters from PDH and from NDH."""
    inverter(cell, ("PO1", "NO1"), PDH_FIRST, "PDH", "PDH_B")
    inverter(cell, ("PO2", "NO2"), SCAN_OUTPUT, "PDH_B", "SCO_PDH")
    inverter(cell, ("PO3", "NO3"), NDH_FIRST, "NDH", "NDH_B")
    inverter(cell, ("PO4", "NO4"), SCAN_OUTPUT, "NDH_B", "SCO_NDH")
