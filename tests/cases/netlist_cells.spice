* Pin lists for the netlist converter tests. The pin orders are deliberately
* not alphabetical, and one list wraps onto a continuation line.

.subckt test_inv Y A VDD VSS
.ends

.subckt test_nand2 Y A B VDD VSS
.ends

.subckt test_dff Q CLK D
+ RESET_B VDD VSS
.ends

.subckt test_tiehi L_HI VDD VSS
.ends
