* sehlat_1 with a port the latch benches do not drive
.subckt sehlat_1 D GATE Q VDD VSS VBB
R1 D Q 1k
.ends
