* schematic of the pair
.subckt pair OUT IN VDD VSS
XMa_3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMb_0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends pair
