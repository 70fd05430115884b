# ------------------------------------------------------------------------
# seh_latch.py  SEH latch core with PDH, NDH and DH storage
# ------------------------------------------------------------------------

import hdl21 as h

from common.devices import add_devices, inverter

# ------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------
# DP feeds the PMOS side (P5, P4) and DN the NMOS side (N5, N4). Both are
# D in a latch. A flip-flop master takes them from its selector.
#
# name    kind  width  drain  gate  source
DEVICES = (
    ("P5",  "p",  0.74,  "n56", "DP",  "VDD"),
    ("P6",  "p",  0.74,  "DH",  "CKB", "n56"),
    ("N6",  "n",  0.50,  "DH",  "CK",  "n65"),
    ("N5",  "n",  0.50,  "n65", "DN",  "VSS"),
    ("P4",  "p",  0.50,  "PDH", "CKB", "DP"),
    ("N4",  "n",  0.50,  "NDH", "CK",  "DN"),
    ("P1",  "p",  0.74,  "DH",  "PDH", "VDD"),
    ("N1",  "n",  0.50,  "DH",  "NDH", "VSS"),
)

# Hold stacks
HOLD_STACKS = (
    ("P2",  "p",  0.50,  "n23", "NDH", "QI"),
    ("P3",  "p",  0.50,  "PDH", "CK",  "n23"),
    ("N2",  "n",  0.50,  "n32", "PDH", "QI"),
    ("N3",  "n",  0.50,  "NDH", "CKB", "n32"),
)

FEEDBACK_INVERTER = (0.74, 0.50)
OUTPUT_INVERTER   = (0.74, 0.50)

LATCH_NETS = {"DP": "D", "DN": "D", "CK": "CK", "CKB": "CKB", "DH": "DH"}


def seh_latch(cell: h.Module, nets: dict = LATCH_NETS, prefix: str = ""):
    """Add the SEH latch, transparent while the net mapped to CK is high.

    nets maps DP, DN, CK, CKB and DH to nets of the cell. PDH, NDH, QI and
    the stack nodes n56, n65, n23 and n32, and the device names, take the
    prefix.
    """
    add_devices(cell, DEVICES, nets, prefix)
    add_devices(cell, HOLD_STACKS, nets, prefix)
    inverter(cell, (prefix + "P7", prefix + "N7"), FEEDBACK_INVERTER, nets["DH"], prefix + "QI")


# ------------------------------------------------------------------------
# Flip-flop master
# ------------------------------------------------------------------------

MASTER_NETS = {"DP": "M_DP", "DN": "M_DN", "CK": "CKN", "CKB": "CKP", "DH": "M_DH"}


def seh_master(cell: h.Module):
    """Add the master on M_DP and M_DN, transparent while CK is low.

    Every master net and device carries the prefix M_. The slave is fed
    from M_Q, an inverter of its own on M_DH, so that the slave's input
    never loads QI, the node that restores PDH and NDH.
    """
    seh_latch(cell, MASTER_NETS, "M_")
    inverter(cell, ("M_PQ", "M_NQ"), OUTPUT_INVERTER, "M_DH", "M_Q")
