* an inverter's two fingers on OUT, fed from the pin through one strap, the Ma finger nearer
.subckt pair OUT IN VDD VSS
Rw0 OUT OUT__n1 10
Rw1 OUT__n1 OUT__a 20
Rw2 OUT__n1 OUT__b 60
Rw3 OUT__a OUT__b 30
Cw0 OUT__a VSS 1.5f
X1 OUT__a IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 OUT__b IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
