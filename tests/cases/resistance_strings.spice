* Rf from FB to x and Rg from OUT to g1, two segments each, with x and g1 named on gate fingers as Magic names a net without a port
.subckt strings IN FB OUT VDD VSS
Rw0 FB FB__a 5
X1 FB__a net_0_1__a VSS sky130_fd_pr__res_high_po_1p41 l=4.18
Rw1 net_0_1__a net_0_1 20
X2 net_0_1 x__r VSS sky130_fd_pr__res_high_po_1p41 l=4.18
Rw2 x__r x__n1 10
Rw3 x__n1 x__d 30
Rw4 x__n1 x 700
Rw5 x__n1 x__g 600
X3 x__d IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X4 OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X5 OUT x__g VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X6 OUT net_0_2 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
Rw6 net_0_2 net_0_2__b 12
X7 net_0_2__b g1__r VSS sky130_fd_pr__res_high_po_1p41 l=1.29
Rw7 g1__r g1__n 15
Rw8 g1__n g1 500
Rw9 g1__n g1__c 25
X8 OUT g1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X9 g1__c VSS sky130_fd_pr__cap_mim_m3_1 l=9.4 w=9.4
.ends strings
