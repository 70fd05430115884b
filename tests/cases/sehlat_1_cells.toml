# ------------------------------------------------------------------------
# sehlat_1_cells.toml  Cell table entry of sehlat_1 for the writers' tests
# ------------------------------------------------------------------------

[sehlat_1]
function  = "SEH latch, transparent while GATE is high"
pins      = ["D", "GATE", "Q", "VDD", "VSS"]
direction = { D = "input", GATE = "input", Q = "output", VDD = "inout", VSS = "inout" }
use       = { VDD = "power", VSS = "ground" }
