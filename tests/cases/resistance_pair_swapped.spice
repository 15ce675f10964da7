* the pair with its two branches swapped and its fingers listed the other way round, the Mb finger nearer
.subckt pair OUT IN VDD VSS
Rw0 OUT OUT__n1 10
Rw1 OUT__n1 OUT__a 60
Rw2 OUT__n1 OUT__b 20
Rw3 OUT__a OUT__b 30
Cw0 OUT__a VSS 1.5f
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 OUT__b IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 OUT__a IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
