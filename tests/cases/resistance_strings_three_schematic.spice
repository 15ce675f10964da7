* schematic of the strings of three segments
.subckt strings IN FB OUT VDD VSS
XRf_0 FB Rf_1 VSS sky130_fd_pr__res_high_po_1p41 l=4.18
XRf_1 Rf_1 Rf_2 VSS sky130_fd_pr__res_high_po_1p41 l=4.18
XRf_2 Rf_2 X VSS sky130_fd_pr__res_high_po_1p41 l=4.18
XRg_0 OUT Rg_1 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
XRg_1 Rg_1 Rg_2 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
XRg_2 Rg_2 G1 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
.ends strings
