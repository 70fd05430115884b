# ------------------------------------------------------------------------
# selector.py  Scan selector in front of the flip-flop master
# ------------------------------------------------------------------------

import hdl21 as h

from common.devices import add_devices

# ------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------
# Two transmission-gate multiplexers, one a side of the master. M_DP feeds
# P5 and P4 of the master and M_DN feeds N5 and N4, so PDH and NDH each
# see one pass device of their own type between them and the pins. SE and
# SEB are both pins, which leaves the selector without an inverter.
#
# name    kind  width  drain   gate   source
DEVICES = (
    ("PDP",  "p",  0.50,  "M_DP", "SE",  "D"),
    ("NDP",  "n",  0.50,  "M_DP", "SEB", "D"),
    ("PSP",  "p",  0.50,  "M_DP", "SEB", "SCI_PDH"),
    ("NSP",  "n",  0.50,  "M_DP", "SE",  "SCI_PDH"),
    ("PDN",  "p",  0.50,  "M_DN", "SE",  "D"),
    ("NDN",  "n",  0.50,  "M_DN", "SEB", "D"),
    ("PSN",  "p",  0.50,  "M_DN", "SEB", "SCI_NDH"),
    ("NSN",  "n",  0.50,  "M_DN", "SE",  "SCI_NDH"),
)


def selector(cell: h.Module):
    """Add the selector, D to M_DP and M_DN while SE is low, the scan inputs while SE is high."""
    add_devices(cell, DEVICES)
