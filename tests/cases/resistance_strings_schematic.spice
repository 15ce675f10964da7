* schematic of the strings
.subckt strings IN FB OUT VDD VSS
XRf_0 FB Rf_1 VSS sky130_fd_pr__res_high_po_1p41 l=4.18
XRf_1 Rf_1 X VSS sky130_fd_pr__res_high_po_1p41 l=4.18
XMa_0 X IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMc_0 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
XMc_1 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
XM1_0 OUT G1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XRg_0 OUT Rg_1 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
XRg_1 Rg_1 G1 VSS sky130_fd_pr__res_high_po_1p41 l=1.29
XCz_0 G1 VSS sky130_fd_pr__cap_mim_m3_1 l=9.4 w=9.4
.ends strings
