# ------------------------------------------------------------------------
# seh_latch.py  SEH latch core with PDH, NDH and DH storage
# ------------------------------------------------------------------------

import hdl21 as h

from common.devices import inverter, mos

# ------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------
# name    kind  width  drain  gate  source
DEVICES = (
    ("P5",  "p",  0.74,  "n56", "D",   "VDD"),
    ("P6",  "p",  0.74,  "DH",  "CKB", "n56"),
    ("N6",  "n",  0.50,  "DH",  "CK",  "n65"),
    ("N5",  "n",  0.50,  "n65", "D",   "VSS"),
    ("P4",  "p",  0.50,  "PDH", "CKB", "D"),
    ("N4",  "n",  0.50,  "NDH", "CK",  "D"),
    ("P1",  "p",  0.74,  "DH",  "PDH", "VDD"),
    ("N1",  "n",  0.50,  "DH",  "NDH", "VSS"),
    ("P2",  "p",  0.50,  "n23", "NDH", "QI"),
    ("P3",  "p",  0.50,  "PDH", "CK",  "n23"),
    ("N2",  "n",  0.50,  "n32", "PDH", "QI"),
    ("N3",  "n",  0.50,  "NDH", "CKB", "n32"),
)

FEEDBACK_INVERTER = (0.74, 0.50)


def seh_latch(cell: h.Module):
    """Add the SEH latch on nets D, CK, CKB and DH of cell.

    The cell must already have D, CK, CKB, DH, VDD and VSS. PDH, NDH, QI
    and the stack nodes n56, n65, n23 and n32 are created as signals.
    """
    for name, kind, width, drain, gate, source in DEVICES:
        mos(cell, name, kind, width, drain, gate, source)

    inverter(cell, ("P7", "N7"), FEEDBACK_INVERTER, "DH", "QI")
