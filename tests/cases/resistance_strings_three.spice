* Rf from FB to x and Rg from OUT to g1, three segments each, so that each middle segment joins two unnamed nets
.subckt strings IN FB OUT VDD VSS
X1 FB net_1 VSS sky130_fd_pr__res_high_po_1p41 l=4.18
X2 net_1 net_2 VSS sky130_fd_pr__res_high_po_1p41 l=4.18
X3 net_2 x VSS sky130_fd_pr__res_high_po_1p41 l=4.18
X4 OUT net_3 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
X5 net_3 net_4 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
X6 net_4 g1 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
.ends strings
