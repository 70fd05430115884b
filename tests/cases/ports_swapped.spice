* sehlat_1 with its ports on continuation lines, GATE and D swapped
.SUBCKT sehlat_1
+ GATE D
+ Q VDD VSS
R1 D Q 1k
.ENDS
.subckt other A B
.ends
