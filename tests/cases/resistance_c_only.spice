* the pair extracted with parasitics = "c", so without wiring resistance
.subckt pair OUT IN VDD VSS
C0 OUT VSS 2.1f
C1 IN VSS 0.8f
X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends pair
