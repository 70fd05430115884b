# ------------------------------------------------------------------------
# sedff_t1_1_cells.toml  Cell table entry of sedff_t1_1 for the writers' tests
# ------------------------------------------------------------------------

[sedff_t1_1]
function  = "enhanced-scan flip-flop with a Type-I slave, rising CK"
kind      = "flipflop"
pins      = ["CK", "D", "SE", "SEB", "SCI_PDH", "SCI_NDH", "CNF", "Q", "SCO_PDH", "SCO_NDH", "VDD", "VSS"]
use       = { VDD = "power", VSS = "ground" }

[sedff_t1_1.direction]
CK      = "input"
D       = "input"
SE      = "input"
SEB     = "input"
SCI_PDH = "input"
SCI_NDH = "input"
CNF     = "input"
Q       = "output"
SCO_PDH = "output"
SCO_NDH = "output"
VDD     = "inout"
VSS     = "inout"
